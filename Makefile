# Wader-Quad build targets

.DEFAULT_GOAL := all
.PHONY: all
all:

# ---------------------------------------------------------------------------
# Sequencer RTL and its d_cosim model
# ---------------------------------------------------------------------------

NGSPICE      ?= ngspice
SIGNOFF      ?= signoff
VERILATOR    ?= verilator
RTL_JOBS     ?= 2
RTL_SOURCES  := rtl/wq_seq.sv rtl/wq_seq_cosim.sv
RTL_TOP      := wq_seq_cosim
RTL_BUILD    := build/rtl
RTL_WORK     := $(RTL_BUILD)/vlnggen
RTL_MODEL    := $(RTL_BUILD)/$(RTL_TOP).so

.PHONY: rtl clean-rtl
all: rtl
rtl: $(RTL_MODEL)

# vlnggen takes its output name from the first source ending in .v, so with
# our .sv sources it writes ".so" and "_obj_dir" in its working folder. It
# also exits 0 when Verilator fails, so we lint first and let the final mv
# fail if no library came out. stdin is closed so that ngspice can never
# stop at an interactive prompt.
$(RTL_MODEL): $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
	rm -rf $(RTL_WORK) $@
	mkdir -p $(RTL_WORK)
	cd $(RTL_WORK) && $(NGSPICE) vlnggen -- --top-module $(RTL_TOP) -j $(RTL_JOBS) \
		$(abspath $(RTL_SOURCES)) < /dev/null
	mv $(RTL_WORK)/.so $@

clean-rtl:
	rm -rf $(RTL_BUILD)

# the smoke deck outside the sign-off tool, with $$ROOT put in by hand
.PHONY: seq-smoke
seq-smoke: rtl
	mkdir -p $(RTL_BUILD)/smoke
	sed 's#$$ROOT#$(CURDIR)#' benches/seq_smoke.sp > $(RTL_BUILD)/smoke/seq_smoke.sp
	cd $(RTL_BUILD)/smoke && $(NGSPICE) -b seq_smoke.sp < /dev/null | grep ' = '

# ---------------------------------------------------------------------------
# Whole circuit at typical, and the tests
# ---------------------------------------------------------------------------

TCLSH        ?= tclsh
CONFIG       := signoff/wader_quad.toml

.PHONY: typical test unit signoff
typical: rtl
	$(SIGNOFF) sim $(CONFIG) wake --corner typical < /dev/null

test: unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff: rtl
	$(SIGNOFF) run $(CONFIG) < /dev/null

# ---------------------------------------------------------------------------
# Varactor C-V at the typical, slow and fast corners
# ---------------------------------------------------------------------------

PYTHON       ?= python3
CV_CORNERS   := typical slow fast
CV_BUILD     := build/cv
CV_RUNS      := build/signoff/cv.sim.varactor_cv/spec/varactor_cv

# The bench joins the project's configuration, so cells, options and corners are its own.
define CV_TOML
include = "signoff/wader_quad.toml"

[[bench]]
name = "varactor_cv"
deck = "benches/varactor_cv.sp"
endef
export CV_TOML

.PHONY: cv
cv:
	rm -rf $(CV_BUILD)
	mkdir -p $(CV_BUILD)
	printf '%s\n' "$$CV_TOML" > $(CV_BUILD)/cv.toml

# Every signoff sim empties its run folder, so each corner's data is copied
# out before the next corner starts.
	for corner in $(CV_CORNERS); do \
		$(SIGNOFF) sim $(CV_BUILD)/cv.toml varactor_cv --corner $$corner < /dev/null || exit 1; \
		mkdir -p $(CV_BUILD)/$$corner || exit 1; \
		cp $(CV_RUNS)/$$corner/cv_tune.txt $(CV_RUNS)/$$corner/cv_gate.txt \
			$(CV_RUNS)/$$corner/run.log $(CV_BUILD)/$$corner/ || exit 1; \
	done
	$(PYTHON) benches/plot_cv.py $(CV_BUILD) doc/varactor_cv.png $(CV_CORNERS)

# ---------------------------------------------------------------------------
# Re-enable after a short power-down, whole circuit at typical
# ---------------------------------------------------------------------------

REENABLE_BUILD := build/reenable
REENABLE_RUNS  := build/signoff/reenable.sim.reenable/spec/reenable
REENABLE_TOFF  := 5 50

# The bench joins the project's configuration, so cells, options and corners are its own.
define REENABLE_TOML
include = "signoff/wader_quad.toml"

[[bench]]
name = "reenable"
deck = "benches/reenable.sp"
post = "tclsh benches/reenable_post.tcl"
minutes = 15
endef
export REENABLE_TOML

# One sim a case, since each sim empties the run folder. Each case's log and
# waveforms are copied out before the next starts.
.PHONY: reenable
reenable: rtl
	rm -rf $(REENABLE_BUILD)
	mkdir -p $(REENABLE_BUILD)
	printf '%s\n' "$$REENABLE_TOML" > $(REENABLE_BUILD)/reenable.toml
	for toff in $(REENABLE_TOFF); do \
		mkdir -p $(REENABLE_BUILD)/toff_$${toff}ns || exit 1; \
		log=$(REENABLE_BUILD)/toff_$${toff}ns/sim.log; \
		$(SIGNOFF) sim $(REENABLE_BUILD)/reenable.toml reenable --corner typical \
			--at toff=$${toff}e-9 < /dev/null > $$log; status=$$?; \
		cat $$log; \
		[ $$status -eq 0 ] || exit 1; \
		cp -r $(REENABLE_RUNS)/. $(REENABLE_BUILD)/toff_$${toff}ns/ || exit 1; \
	done
