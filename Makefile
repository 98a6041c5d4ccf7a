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
	$(PYTHON_EXE) tests/rule_margins_test.py build/rule_cases

# The core's own configuration first, then the whole macro; both always run.
signoff: rtl layout
	status=0; \
	$(SIGNOFF) run signoff/wq_core.toml < /dev/null || status=1; \
	$(SIGNOFF) run $(CONFIG) < /dev/null || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Drawn core: Magic layout, EXTBlock over the resistors, Magic's extraction
# with the parallel fingers merged
# ---------------------------------------------------------------------------

MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/wq_core.gds
LAYOUT_PEX   := $(LAYOUT_BUILD)/wq_core_pex.spice

# Magic's extraction comes from a configuration that names the layout alone,
# since the project's configurations simulate the merged netlist made here.
define MAGIC_TOML
kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "wq_core"
schematic = "cells/wq_core.spice"
layout = "$(LAYOUT_GDS)"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 125
endef
export MAGIC_TOML

.PHONY: layout clean-layout
all: layout
layout: $(LAYOUT_PEX)

$(LAYOUT_GDS): layout/wq_core.tcl layout/extblock.py
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/wq_core.tcl \
		< /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	grep -q "^wq_core bbox" $(LAYOUT_BUILD)/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

$(LAYOUT_PEX): $(LAYOUT_GDS) cells/wq_core.spice layout/merge_fingers.py
	printf '%s\n' "$$MAGIC_TOML" > $(LAYOUT_BUILD)/magic.toml
	$(SIGNOFF) extract $(LAYOUT_BUILD)/magic.toml wq_core --to $(LAYOUT_BUILD)/magic < /dev/null
	$(PYTHON) layout/merge_fingers.py $(LAYOUT_BUILD)/magic/wq_core.spice $@

clean-layout:
	rm -rf $(LAYOUT_BUILD)

# the drawn core for the documents
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) wq_core \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/layout.png 900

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
