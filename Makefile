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
# Verilog-A envelope model
# ---------------------------------------------------------------------------

OPENVAF      ?= openvaf
MODEL_BUILD  := build/model
MODEL_OSDI   := $(MODEL_BUILD)/wq_osc.osdi

.PHONY: model clean-model
all: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/wq_osc.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

clean-model:
	rm -rf $(MODEL_BUILD)

# Long records with the model. Each model bench run keeps its folder, and the
# records read the model card, fits and decks there. The tuning curves put the
# tune bench's band ends beside the model's, from a signoff run of the same tree.
# SIM_NETLIST=--schematic runs the schematic core and needs no layout.
RECORDS      := build/records
TUNE_RUNS    ?= build/signoff/wader_quad/spec/tune
MODEL_JOBS   ?= 3
MODEL_DEPS   := model $(if $(filter --schematic,$(SIM_NETLIST)),,layout)
MODEL_ALL    := $(RECORDS)/model_corners
MODEL_RUNS    = $(MODEL_ALL)/spec/model/$(1)
CORE_RUNS     = $(RECORDS)/core_corners/spec/core/$(1)
MODEL_CORNERS := typical slow fast
# corner:code:vtune, each corner's best code at both band ends (tune bench)
SENSITIVITY_SETTINGS ?= typical:2:0.53 typical:2:0.87 slow:0:0.52 slow:0:0.87 fast:5:0.41 fast:5:0.80

.PHONY: model-imbalance model-corners tuning-curves sensitivity model-residual trim-curve wake-plot
.PHONY: $(MODEL_CORNERS:%=sensitivity-%)
model-imbalance: $(MODEL_DEPS)
	$(SIGNOFF) sim $(CONFIG) model --corner typical $(SIM_NETLIST) --out $(RECORDS)/model_typical < /dev/null
	$(TCLSH) model/records.tcl imbalance $(RECORDS)/imbalance $(RECORDS)/model_typical/spec/model/typical
	$(PYTHON) model/plot_records.py imbalance $(RECORDS)/imbalance/imbalance.txt doc/model_imbalance.png

model-corners: $(MODEL_DEPS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) $(SIM_NETLIST) \
		-j $(MODEL_JOBS) --out $(MODEL_ALL) < /dev/null

tuning-curves: model-corners
	$(TCLSH) model/records.tcl tuning $(RECORDS)/tuning $(TUNE_RUNS) \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(call MODEL_RUNS,$(corner)))
	$(PYTHON) model/plot_records.py tuning $(RECORDS)/tuning/tuning.txt doc/tuning.png

# One record a corner, so make -j3 runs them side by side
sensitivity: $(MODEL_CORNERS:%=sensitivity-%)
	cd $(RECORDS)/sensitivity && cat $(foreach corner,$(MODEL_CORNERS),$(corner)/sensitivity_$(corner).txt) > sensitivity.txt \
		&& cat $(foreach corner,$(MODEL_CORNERS),$(corner)/attribution_$(corner).txt) > attribution.txt
	cat $(RECORDS)/sensitivity/sensitivity.txt $(RECORDS)/sensitivity/attribution.txt

$(MODEL_CORNERS:%=sensitivity-%): sensitivity-%: model-corners
	$(TCLSH) model/records.tcl sensitivity $(RECORDS)/sensitivity/$* $*=$(call MODEL_RUNS,$*) \
		$(patsubst $*:%,%,$(filter $*:%,$(SENSITIVITY_SETTINGS)))

model-residual: model-corners
	$(TCLSH) model/records.tcl residual $(RECORDS)/residual \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(call MODEL_RUNS,$(corner)))
	$(PYTHON) model/plot_records.py residual $(RECORDS)/residual/residual.txt doc/model_residual.png

# the core bench's full-scale runs beside the model's trim curve
trim-curve: model-corners
	$(SIGNOFF) sim $(CONFIG) core --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) $(SIM_NETLIST) \
		-j $(MODEL_JOBS) --out $(RECORDS)/core_corners < /dev/null
	$(TCLSH) model/records.tcl trim $(RECORDS)/trim \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(call MODEL_RUNS,$(corner)):$(call CORE_RUNS,$(corner)))
	$(PYTHON) model/plot_records.py trim $(RECORDS)/trim/trim.txt doc/model_trim.png

# the wake bench at typical, slowest refclk phase
wake-plot: rtl layout
	$(SIGNOFF) sim $(CONFIG) wake --corner typical --out $(RECORDS)/wake < /dev/null
	$(PYTHON) benches/plot_wake.py $(RECORDS)/wake/spec/wake/typical doc/wake.png

# ---------------------------------------------------------------------------
# Whole circuit at typical, and the tests
# ---------------------------------------------------------------------------

TCLSH        ?= tclsh
CONFIG       := signoff/wader_quad.toml

.PHONY: typical test unit signoff
TYPICAL_RUN  := build/typical
typical: rtl layout
	@echo "make typical: the wake bench on the whole macro at the typical corner (extracted core,"
	@echo "sequencer in d_cosim), five transients in one ngspice run, up to about 16 minutes on one core."
	$(SIGNOFF) sim $(CONFIG) wake --corner typical --out $(TYPICAL_RUN) < /dev/null
	@$(TCLSH) benches/typical_table.tcl $(TYPICAL_RUN)/spec/wake/typical

test: unit signoff

unit:
	$(TCLSH) tests/all.tcl
	$(PYTHON_EXE) tests/rule_margins_test.py build/rule_cases

# The drawn blocks' own configurations run beside the whole macro, each into its
# own log, which is printed after the macro's verdict. Every one always runs.
BLOCK_CONFIGS = wq_core $(BLOCKS)
signoff: rtl layout model
	mkdir -p build/logs
	status=0; pids=""; \
	for name in $(BLOCK_CONFIGS); do \
		$(SIGNOFF) run signoff/$$name.toml < /dev/null > build/logs/$$name.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) < /dev/null || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(BLOCK_CONFIGS); do echo; echo "== signoff/$$name.toml"; cat build/logs/$$name.log; done; \
	exit $$status

# ---------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow (build/flow)
# ---------------------------------------------------------------------------

.PHONY: flow
flow:
	flow/run.sh < /dev/null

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

$(LAYOUT_GDS): layout/wq_core.tcl layout/wq_common.tcl layout/extblock.py
	rm -rf $(LAYOUT_BUILD)/magic $(LAYOUT_BUILD)/wq_core.* $(LAYOUT_BUILD)/wq_core_pex.spice
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/wq_core.tcl \
		< /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	grep -q "^wq_core bbox" $(LAYOUT_BUILD)/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

$(LAYOUT_PEX): $(LAYOUT_GDS) cells/wq_core.spice layout/merge_fingers.py
	printf '%s\n' "$$MAGIC_TOML" > $(LAYOUT_BUILD)/magic.toml
	$(SIGNOFF) extract $(LAYOUT_BUILD)/magic.toml wq_core --to $(LAYOUT_BUILD)/magic < /dev/null
	$(PYTHON) layout/merge_fingers.py $(LAYOUT_BUILD)/magic/wq_core.spice $@

# The other drawn blocks, one script each beside the shared procedures, built
# and extracted the same way into build/layout/BLOCK.gds and BLOCK_pex.spice.
# EXTBlock goes over the rppd bodies of the blocks that have them.
BLOCKS       := wq_bank wq_bias wq_buffer wq_monitor
RPPD_BLOCKS  := wq_bank wq_monitor
BLOCK_GDS    := $(BLOCKS:%=$(LAYOUT_BUILD)/%.gds)
BLOCK_PEX    := $(BLOCKS:%=$(LAYOUT_BUILD)/%_pex.spice)

.PHONY: blocks
layout: $(BLOCK_PEX)
blocks: $(BLOCK_PEX)

$(BLOCK_GDS): $(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/wq_common.tcl layout/extblock.py
	rm -rf $(LAYOUT_BUILD)/magic_$* $(LAYOUT_BUILD)/$*.* $(LAYOUT_BUILD)/$*_pex.spice
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl \
		< /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	grep -q "^$* bbox" $(LAYOUT_BUILD)/$*.log
	$(if $(filter $*,$(RPPD_BLOCKS)),$(PYTHON_EXE) layout/extblock.py $@)

$(BLOCK_PEX): $(LAYOUT_BUILD)/%_pex.spice: $(LAYOUT_BUILD)/%.gds cells/%.spice layout/merge_fingers.py
	printf '%s\n' "$$MAGIC_TOML" | sed 's/wq_core/$*/g' > $(LAYOUT_BUILD)/magic_$*.toml
	$(SIGNOFF) extract $(LAYOUT_BUILD)/magic_$*.toml $* --to $(LAYOUT_BUILD)/magic_$* < /dev/null
	$(PYTHON) layout/merge_fingers.py $(LAYOUT_BUILD)/magic_$*/$*.spice $@

clean-layout:
	rm -rf $(LAYOUT_BUILD)

# the drawn core for the documents
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) wq_core \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/layout.png 900

# the drawn blocks beside the core, one copy of each cell
.PHONY: blocks-png
blocks-png: $(LAYOUT_GDS) $(BLOCK_GDS)
	$(PYTHON_EXE) layout/plot_blocks.py $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		doc/blocks.png 1200 $(foreach cell,wq_core $(BLOCKS),$(LAYOUT_BUILD)/$(cell).gds:$(cell))

# ---------------------------------------------------------------------------
# Worst tuning setting of the mismatch bench: 30 samples a setting
# ---------------------------------------------------------------------------

QMC_BUILD    := build/qmc_setting
QMC_JOBS     ?= 8
# corner:code:vtune, each run with the CI bench's 30 fixed seeds: code 0 at every
# corner, then codes 0, 7 and the corner's best code at both vtune ends at typical
# and at fast, where the worst setting turned out to be
QMC_SETTINGS ?= typical:0:1.0 slow:0:1.0 fast:0:1.0 \
	typical:0:0.2 typical:7:0.2 typical:7:1.0 typical:2:0.2 typical:2:1.0 \
	fast:0:0.2 fast:7:0.2 fast:7:1.0 fast:5:0.2 fast:5:1.0

.PHONY: qmc-setting
qmc-setting: rtl layout
	mkdir -p $(QMC_BUILD)
	rm -f $(QMC_BUILD)/summary.txt
	for setting in $(QMC_SETTINGS); do \
		corner=$${setting%%:*}; rest=$${setting#*:}; code=$${rest%%:*}; vt=$${rest#*:}; \
		out=$(QMC_BUILD)/$$corner-code$$code-vt$$vt; \
		$(SIGNOFF) sim $(CONFIG) qmc --corner $$corner --samples 30 --at code=$$code --at vt=$$vt \
			-j $(QMC_JOBS) --out $$out < /dev/null > $$out.log || exit 1; \
		grep "^qmc .* mismatch: " $$out.log >> $(QMC_BUILD)/summary.txt || exit 1; \
	done
	cat $(QMC_BUILD)/summary.txt

# ---------------------------------------------------------------------------
# Phase trim records: bisection at a band end, drift after calibration
# ---------------------------------------------------------------------------

TRIM_BUILD     := build/trim
TRIM_CONFIG    := $(TRIM_BUILD)/trim.toml
TRIM_JOBS      ?= 3
TRIM_SAMPLES   ?= 30
TRIM_CELLS     := ["wq_coil", "wq_core", "wq_bank", "wq_bias", "wq_buffer", "wq_monitor"]
# corner:code:vtune of the band end where each corner's bisection runs
TRIM_BISECT_SETTINGS ?= typical:2:0.53 fast:5:0.41
# corner:code of the drift record; vtune is solved for the band ends
TRIM_DRIFT_SETTING   ?= typical:2
TRIM_DRIFT_SAMPLES   ?= 10
TRIM_BISECT_FIGURES  := qerr_untrimmed_signed_deg trim_code residual_signed_deg residual_deg \
	trim_step_deg amp_diff_pct transients
TRIM_DRIFT_FIGURES   := vtune_high_v qerr_untrimmed_signed_deg trim_code residual_signed_deg \
	vtune_low_v drift_low_deg vtune_cold_v drift_cold_deg vtune_hot_v drift_hot_deg transients

# The same search script as the CI bench, in its other modes
define TRIM_TOML
include = "signoff/wader_quad.toml"

[[bench]]
name = "trim_bisect"
command = "tclsh benches/trim_search.tcl bisect"
cell = $(TRIM_CELLS)
minutes = 20

[[bench]]
name = "trim_drift"
command = "tclsh benches/trim_search.tcl drift"
cell = $(TRIM_CELLS)
minutes = 30

[[bench]]
name = "trim_gain"
command = "tclsh benches/trim_search.tcl gain"
cell = $(TRIM_CELLS)
minutes = 10

[[bench]]
name = "trim_keep"
command = "tclsh benches/trim_search.tcl keep"
cell = $(TRIM_CELLS)
minutes = 15
endef
export TRIM_TOML

# One row a sample from the figures in its command.log, then the largest
# magnitude of each column. A sample without every figure fails the table.
define TRIM_TABLE_AWK
BEGIN {
    count = split(names, column, " ")
    printf "%-26s", "sample"
    for (i = 1; i <= count; i++)
        printf " %26s", column[i]
    print ""
}

FNR == 1 {
    files++
    sample[files] = FILENAME
    sub(/\/command\.log$$/, "", sample[files])
    sub(/.*\//, "", sample[files])
    sub(/.*_sample_/, "", sample[files])
}

NF == 3 && $$2 == "=" {
    value[files, $$1] = $$3
}

END {
    for (f = 1; f <= files; f++) {
        printf "%-26s", sample[f]
        for (i = 1; i <= count; i++) {
            if (!((f, column[i]) in value)) {
                missing++
                printf " %26s", "-"
                continue
            }
            number = value[f, column[i]] + 0
            printf " %26.4f", number
            magnitude = number < 0 ? -number : number
            if (f == 1 || magnitude > worst[i])
                worst[i] = magnitude
        }
        print ""
    }
    printf "%-26s", "largest"
    for (i = 1; i <= count; i++)
        printf " %26.4f", worst[i]
    print ""
    if (files != samples || missing) {
        printf "%d of %d samples, %d figures missing\n", files, samples, missing
        exit 1
    }
}
endef
export TRIM_TABLE_AWK

# corner:code:vtune of both band ends at each corner's best code (tune bench on
# the extracted core: about 2.484 and 2.400 GHz)
TRIM_GAIN_SETTINGS ?= typical:2:0.53 typical:2:0.87 slow:0:0.52 slow:0:0.87 fast:5:0.41 fast:5:0.80
TRIM_GAIN_FIGURES  := f_untrimmed_mhz qerr_untrimmed_signed_deg qerr_top_signed_deg qerr_bottom_signed_deg \
	step_top_deg step_bottom_deg step_near_top_deg step_near_bottom_deg amp_diff_top_pct amp_diff_bottom_pct
# the CI search's setting at typical, the top band end
TRIM_TYPICAL_SETTING ?= typical:2:0.53
TRIM_SEARCH_FIGURES  := f_untrimmed_mhz qerr_untrimmed_signed_deg trim_gain_deg trim_code \
	residual_signed_deg residual_deg amp_diff_pct refinements transients

.PHONY: trim-config trim-bisect trim-drift trim-gain trim-keep trim-typical wake-trim
trim-config:
	mkdir -p $(TRIM_BUILD)
	printf '%s\n' "$$TRIM_TOML" > $(TRIM_CONFIG)
	printf '%s\n' "$$TRIM_TABLE_AWK" > $(TRIM_BUILD)/table.awk

# Every signoff sim empties its run folder, so each setting has its own.
trim-bisect: trim-config
	for setting in $(TRIM_BISECT_SETTINGS); do \
		corner=$${setting%%:*}; rest=$${setting#*:}; code=$${rest%%:*}; vt=$${rest#*:}; \
		out=$(TRIM_BUILD)/bisect-$$corner-code$$code-vt$$vt; \
		$(SIGNOFF) sim $(TRIM_CONFIG) trim_bisect --corner $$corner $(SIM_NETLIST) \
			--samples $(TRIM_SAMPLES) --at code=$$code --at vt=$$vt -j $(TRIM_JOBS) \
			--out $$out < /dev/null > $$out.log; status=$$?; \
		cat $$out.log; [ $$status -eq 0 ] || exit 1; \
		awk -v names="$(TRIM_BISECT_FIGURES)" -v samples=$(TRIM_SAMPLES) -f $(TRIM_BUILD)/table.awk \
			$$(ls -v $$out/spec/trim_bisect/*/command.log) > $$out.txt; status=$$?; \
		cat $$out.txt; [ $$status -eq 0 ] || exit 1; \
	done

trim-drift: trim-config
	corner=$(word 1,$(subst :, ,$(TRIM_DRIFT_SETTING))); code=$(word 2,$(subst :, ,$(TRIM_DRIFT_SETTING))); \
		out=$(TRIM_BUILD)/drift-$$corner-code$$code; \
		$(SIGNOFF) sim $(TRIM_CONFIG) trim_drift --corner $$corner $(SIM_NETLIST) \
			--samples $(TRIM_DRIFT_SAMPLES) --at code=$$code -j $(TRIM_JOBS) \
			--out $$out < /dev/null > $$out.log; status=$$?; \
		cat $$out.log; [ $$status -eq 0 ] || exit 1; \
		awk -v names="$(TRIM_DRIFT_FIGURES)" -v samples=$(TRIM_DRIFT_SAMPLES) -f $(TRIM_BUILD)/table.awk \
			$$(ls -v $$out/spec/trim_drift/*/command.log) > $$out.txt; status=$$?; \
		cat $$out.txt; [ $$status -eq 0 ] || exit 1

# Both full-scale codes, no mismatch, at each setting: the trim's reach and step.
# The settings run side by side, one slot each.
trim-gain: trim-config
	pids=; for setting in $(TRIM_GAIN_SETTINGS); do \
		corner=$${setting%%:*}; rest=$${setting#*:}; code=$${rest%%:*}; vt=$${rest#*:}; \
		out=$(TRIM_BUILD)/gain-$$corner-code$$code-vt$$vt; \
		$(SIGNOFF) sim $(TRIM_CONFIG) trim_gain --corner $$corner $(SIM_NETLIST) \
			--at code=$$code --at vt=$$vt --out $$out < /dev/null > $$out.log 2>&1 & \
		pids="$$pids $$!"; \
	done; failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for setting in $(TRIM_GAIN_SETTINGS); do \
		corner=$${setting%%:*}; rest=$${setting#*:}; code=$${rest%%:*}; vt=$${rest#*:}; \
		out=$(TRIM_BUILD)/gain-$$corner-code$$code-vt$$vt; cat $$out.log; \
		printf '%s\n' $$out/spec/trim_gain/*/command.log; \
	done > $(TRIM_BUILD)/gain.list; \
	awk -v names="$(TRIM_GAIN_FIGURES)" -v samples=$(words $(TRIM_GAIN_SETTINGS)) -f $(TRIM_BUILD)/table.awk \
		$$(grep 'command.log$$' $(TRIM_BUILD)/gain.list) > $(TRIM_BUILD)/gain.txt; status=$$?; \
	cat $(TRIM_BUILD)/gain.list $(TRIM_BUILD)/gain.txt; [ $$failed -eq 0 ] && [ $$status -eq 0 ]

# A sample's mismatch must hold over the search's runs in one ngspice process
trim-keep: trim-config
	out=$(TRIM_BUILD)/keep-typical; \
	$(SIGNOFF) sim $(TRIM_CONFIG) trim_keep --corner typical $(SIM_NETLIST) --samples 3 \
		--at code=2 --at vt=0.53 -j 3 --out $$out < /dev/null | tee $$out.log

# The CI search at typical, which CI leaves out for its time
trim-typical: trim-config
	corner=$(word 1,$(subst :, ,$(TRIM_TYPICAL_SETTING))); code=$(word 2,$(subst :, ,$(TRIM_TYPICAL_SETTING))); \
		vt=$(word 3,$(subst :, ,$(TRIM_TYPICAL_SETTING))); out=$(TRIM_BUILD)/search-$$corner-code$$code-vt$$vt; \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner $(SIM_NETLIST) --samples $(TRIM_SAMPLES) \
			--at code=$$code --at vt=$$vt -j $(TRIM_JOBS) --out $$out < /dev/null > $$out.log; status=$$?; \
		cat $$out.log; [ $$status -eq 0 ] || exit 1; \
		awk -v names="$(TRIM_SEARCH_FIGURES)" -v samples=$(TRIM_SAMPLES) -f $(TRIM_BUILD)/table.awk \
			$$(ls -v $$out/spec/trim/*/command.log) > $$out.txt; status=$$?; \
		cat $$out.txt; [ $$status -eq 0 ] || exit 1

# The wake bench at both full-scale codes at the slow corner, whose wake-up is
# the slowest
WAKE_TRIM_BUILD := build/wake_trim
wake-trim: rtl layout
	$(SIGNOFF) sim $(CONFIG) wake --corner slow --at trim=63,-64 -j 2 \
		--out $(WAKE_TRIM_BUILD) < /dev/null | tee $(WAKE_TRIM_BUILD).log

# ---------------------------------------------------------------------------
# Tank node load of the buffers and monitor, which the core bench's
# capacitors stand for
# ---------------------------------------------------------------------------

LOAD_BUILD   := build/tank_load

define LOAD_TOML
include = "signoff/wader_quad.toml"

[[bench]]
name = "tank_load"
deck = "benches/tank_load.sp"
endef
export LOAD_TOML

.PHONY: tank-load
tank-load:
	mkdir -p $(LOAD_BUILD)
	printf '%s\n' "$$LOAD_TOML" > $(LOAD_BUILD)/tank_load.toml
	$(SIGNOFF) sim $(LOAD_BUILD)/tank_load.toml tank_load --corner typical,slow,fast \
		--out $(LOAD_BUILD)/runs < /dev/null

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

# ---------------------------------------------------------------------------
# Crossings of process, temperature and supply beyond the locked corners
# ---------------------------------------------------------------------------

CROSSING_BUILD   := build/crossings
CROSSING_CONFIG  := $(CROSSING_BUILD)/crossings.toml
CROSSING_NAMES   := ss_cold_high ff_hot_low ss_hot_low ss_mos_fast_passives ff_mos_slow_passives
CROSSING_BLOCKS  := bias buffer monitor core pdown
CROSSING_JOBS    ?= 4

# The runs take the drawn core's extraction; SIM_NETLIST=--schematic takes the schematic.
SIM_NETLIST      ?=

# vddd stays at the value of the locked corner with the same MOS process.
define CROSSING_TOML
include = "signoff/wader_quad.toml"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ss_mos_fast_passives"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_mos_slow_passives"
process = "ff"
vdd = 1.32
temp = 125
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vddd = 1.32}
endef
export CROSSING_TOML

comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(CROSSING_NAMES))

.PHONY: crossings crossings-config crossings-blocks crossings-wake
crossings: crossings-blocks crossings-wake

crossings-config:
	mkdir -p $(CROSSING_BUILD)
	printf '%s\n' "$$CROSSING_TOML" > $(CROSSING_CONFIG)

# block benches, each at every crossing
crossings-blocks: crossings-config
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BLOCKS) --corner $(CROSSING_LIST) $(SIM_NETLIST) \
		-j $(CROSSING_JOBS) --out $(CROSSING_BUILD)/blocks < /dev/null \
		> $(CROSSING_BUILD)/blocks.log; status=$$?; \
		cat $(CROSSING_BUILD)/blocks.log; exit $$status

# whole circuit, one wake run a crossing
crossings-wake: crossings-config rtl
	$(SIGNOFF) sim $(CROSSING_CONFIG) wake --corner $(CROSSING_LIST) $(SIM_NETLIST) \
		-j $(CROSSING_JOBS) --out $(CROSSING_BUILD)/wake < /dev/null \
		> $(CROSSING_BUILD)/wake.log; status=$$?; \
		cat $(CROSSING_BUILD)/wake.log; exit $$status

# ---------------------------------------------------------------------------
# Wake-up over the refclk phase at the slow corner
# ---------------------------------------------------------------------------

PHASE_BUILD  := build/wake_phase
PHASE_DECK   := $(PHASE_BUILD)/wake_phase.sp
PHASE_CONFIG := $(PHASE_BUILD)/wake_phase.toml
PHASE_TEN    := 2
PHASE_STEPS  := 0 2.5 5 7.5 10 12.5 15 17.5 20 22.5
PHASE_JOBS   ?= 3
PHASE_TDCLK  := $(subst $(space),$(comma),$(foreach phase,$(PHASE_STEPS),$(shell echo '$(PHASE_TEN) + $(phase)' | bc)n))

define PHASE_TOML
include = "signoff/wader_quad.toml"

[[bench]]
name = "wake_phase"
deck = "$(PHASE_DECK)"
post = "tclsh benches/wake_post.tcl"
minutes = 20
endef
export PHASE_TOML

.PHONY: wake-phase wake-phase-sweep wake-phase-reference wake-phase-table

# The wake bench's third pass moves refclk to its own slowest phase, which would
# override --at tdclk. The sweep runs a copy of the bench without that one line,
# so the third pass keeps the swept phase and everything else is the CI bench.
wake-phase-sweep: rtl
	mkdir -p $(PHASE_BUILD)
	[ "$$(grep -c '^alterparam tdclk=$$t_dslow$$' benches/wake.sp)" = 1 ]
	grep -v '^alterparam tdclk=$$t_dslow$$' benches/wake.sp > $(PHASE_DECK)
	printf '%s\n' "$$PHASE_TOML" > $(PHASE_CONFIG)
	$(SIGNOFF) sim $(PHASE_CONFIG) wake_phase --corner slow $(SIM_NETLIST) --at ten=$(PHASE_TEN)n \
		--at tdclk=$(PHASE_TDCLK) -j $(PHASE_JOBS) --out $(PHASE_BUILD)/sweep < /dev/null \
		> $(PHASE_BUILD)/sweep.log; status=$$?; \
		cat $(PHASE_BUILD)/sweep.log; exit $$status

# the CI bench itself, which searches the slowest phase
wake-phase-reference: rtl
	mkdir -p $(PHASE_BUILD)
	$(SIGNOFF) sim $(CONFIG) wake --corner slow $(SIM_NETLIST) -j 1 --out $(PHASE_BUILD)/reference < /dev/null \
		> $(PHASE_BUILD)/reference.log; status=$$?; \
		cat $(PHASE_BUILD)/reference.log; exit $$status

# make -j2 wake-phase runs the reference beside the sweep, PHASE_JOBS + 1 simulations in all
wake-phase: wake-phase-sweep wake-phase-reference
	@$(MAKE) --no-print-directory wake-phase-table

# the table alone, from the logs of the last sweep and reference
wake-phase-table:
	printf '%s\n' "$$PHASE_TABLE_AWK" > $(PHASE_BUILD)/table.awk
	awk -v ten=$(PHASE_TEN) -v steps=$(words $(PHASE_STEPS)) -f $(PHASE_BUILD)/table.awk \
		$(PHASE_BUILD)/reference.log $(PHASE_BUILD)/sweep.log > $(PHASE_BUILD)/table.txt; \
		status=$$?; cat $(PHASE_BUILD)/table.txt; exit $$status

# phase table from the figures that signoff sim printed
define PHASE_TABLE_AWK
function read_figures(line, into,    pairs, count, i, pair) {
    sub(/^[^:]*: /, "", line)
    count = split(line, pairs, ", ")
    for (i = 1; i <= count; i++) {
        split(pairs[i], pair, "=")
        into[pair[1]] = pair[2]
    }
}

/^wake slow: / {
    read_figures($$0, reference)
}

/^wake_phase slow .*tdclk=/ {
    match($$0, /tdclk=[0-9.]+n/)
    runs++
    phase[runs] = substr($$0, RSTART + 6, RLENGTH - 7) - ten
    delete figures
    read_figures($$0, figures)
    if (figures["ready_ns"] == "")
        missing++
    for (name in figures)
        value[runs, name] = figures[name]
}

END {
    columns = "ready_ns amp_ok_ns kick_ns bias_ns power_mw settle_amp_slow_pct settle_qerr_slow_deg qerr_deg amp_mv"
    count = split(columns, column, " ")
    printf "%-9s", "phase_ns"
    for (i = 1; i <= count; i++)
        printf " %21s", column[i]
    printf " %21s\n", "ready_after_amp_ok_ns"
    worst = 1
    for (run = 1; run <= runs; run++) {
        printf "%-9s", phase[run]
        for (i = 1; i <= count; i++)
            printf " %21.5g", value[run, column[i]]
        printf " %21.2f\n", value[run, "ready_ns"] - value[run, "amp_ok_ns"]
        if (value[run, "ready_ns"] + 0 > value[worst, "ready_ns"] + 0)
            worst = run
    }
    printf "\nworst ready_ns %s at phase %s ns; the wake bench's own slowest phase gives %s\n",
        value[worst, "ready_ns"], phase[worst], reference["ready_ns"]
    if (runs != steps || missing || reference["ready_ns"] == "") {
        print "a run of the sweep or the reference gave no figures"
        exit 1
    }
    if (value[worst, "ready_ns"] + 0 > reference["ready_ns"] + 0) {
        print "the sweep found a later ready than the wake bench's slowest phase"
        exit 1
    }
}
endef
export PHASE_TABLE_AWK

# ---------------------------------------------------------------------------
# Wake-up at the lowest frequency, every corner
# ---------------------------------------------------------------------------

LOWEST_BUILD := build/wake_lowest
LOWEST_JOBS  ?= 3

# Code 7 with vtune at 1.0 V is the lowest frequency at every corner (tune bench).
.PHONY: wake-lowest
wake-lowest: rtl
	mkdir -p $(LOWEST_BUILD)
	$(SIGNOFF) sim $(CONFIG) wake --corner typical,slow,fast $(SIM_NETLIST) --at code=7 --at vt=1.0 \
		-j $(LOWEST_JOBS) --out $(LOWEST_BUILD)/runs < /dev/null \
		> $(LOWEST_BUILD)/sim.log; status=$$?; \
		cat $(LOWEST_BUILD)/sim.log; exit $$status
