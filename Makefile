PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CORNER ?= tt
BENCHES := step linearity ota idle ramp sine wake comparator clockgen logic model flow
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILT := build/dm_ctrl.vvp build/extracted/integrator_merged.spice build/extracted/clockgen_merged.spice \
	build/extracted/comparator_merged.spice

.PHONY: all coder test pytest signoff pending clean core-step powerdown onset crossings crossings-coder crossings-linearity overload comparator-offset gates-step doc-plots noise-budget overload-curve draw-record $(BENCHES)

all: test

# co-simulation image of the logic, which every deck with dm_logic loads
build/dm_ctrl.vvp: rtl/dm_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/dm_ctrl.sv

# drawn integrator core, from the kit's PCells and standard cells
build/gds/integrator.gds: layout/integrator.py spice/integrator.spice spice/ota.spice
	$(PYTHON_EXE) layout/integrator.py

# Magic's extraction of the core, with each device's fingers merged for simulation
build/extracted/integrator_merged.spice: build/gds/integrator.gds layout/merge_fingers.py
	signoff extract signoff/integrator.toml integrator -D merged= --out build/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/integrator.spice $@

doc/integrator_layout.png: build/gds/integrator.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/integrator.gds $@

# drawn clock generator, from the kit's PCells and standard cells
build/gds/clockgen.gds: layout/clockgen.py spice/clockgen.spice
	$(PYTHON_EXE) layout/clockgen.py

build/extracted/clockgen_merged.spice: build/gds/clockgen.gds layout/merge_fingers.py
	signoff extract signoff/clockgen.toml clockgen -D merged= --out build/extract/clockgen
	$(PYTHON) layout/merge_fingers.py build/extracted/clockgen.spice $@

doc/clockgen_layout.png: build/gds/clockgen.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/clockgen.gds $@

# drawn comparator, from the kit's PCells and standard cells
build/gds/comparator.gds: layout/comparator.py spice/comparator.spice
	$(PYTHON_EXE) layout/comparator.py

build/extracted/comparator_merged.spice: build/gds/comparator.gds layout/merge_fingers.py layout/name_devices.py
	signoff extract signoff/comparator.toml comparator -D merged= --out build/extract/comparator
	$(PYTHON) layout/merge_fingers.py build/extracted/comparator.spice $@
	$(PYTHON) layout/name_devices.py spice/comparator.spice comparator $@ $@

doc/comparator_layout.png: build/gds/comparator.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/comparator.gds $@

# whole coder at typical, printing every figure
coder: $(BUILT)
	signoff sim signoff/coder.toml sine --corner tt
	signoff sim signoff/coder.toml idle --corner tt

# one bench at one corner, for example make step CORNER=ss_cold
$(BENCHES): $(BUILT)
	signoff sim signoff/coder.toml $@ --corner $(CORNER)

# The power-down bench holds the logic as the flow's routed gates at transistor level, under a
# name of its own beside the co-simulated view.
GATES := build/flow/results/ihp-sg13g2/dm_ctrl/base
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_GATES := build/gates/dm_logic_gates.spice

$(LOGIC_GATES): rtl/dm_ctrl.sv flow/config.mk flow/dm_ctrl.sdc flow/run.sh flow/gates_spice.py spice/dm_logic.spice
	flow/run.sh > build/flow_gates.log
	$(PYTHON) flow/gates_spice.py --name dm_logic_gates $(GATES)/6_final.v $(GATES)/6_final.spef \
		$(KIT_CELLS) spice/dm_logic.spice $@

powerdown: $(BUILT) $(LOGIC_GATES)
	signoff sim signoff/coder.toml $@ --corner $(CORNER)

# MACRO
# The drawn blocks and the logic's routed GDS in one cell, with the logic's output buffers and the
# power-down switches drawn at the top. The routed GDS has no rule here, so that a fault's make -B
# does not rerun the flow.
build/gds/dm_coder.gds: layout/coder.py build/gds/integrator.gds build/gds/comparator.gds \
		build/gds/clockgen.gds $(GATES)/6_final.gds spice/dm_coder.spice spice/dm_logic.spice
	$(PYTHON_EXE) layout/coder.py

# the logic's gates exactly as routed, without their SPEF capacitors, for the macro's LVS
build/gates/dm_logic_lvs.spice: $(LOGIC_GATES) flow/gates_spice.py spice/dm_logic.spice
	$(PYTHON) flow/gates_spice.py --no-wiring $(GATES)/6_final.v $(GATES)/6_final.spef $(KIT_CELLS) \
		spice/dm_logic.spice $@

# LEF abstract by Magic, read back for every port of the schematic
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/lef/dm_coder.lef: build/gds/dm_coder.gds layout/lef_pins.py
	@mkdir -p build/lef
	printf '%s\n' 'gds readonly true' 'gds read build/gds/dm_coder.gds' 'load dm_coder' \
		'lef write $@ -hide' 'quit -noprompt' \
		| magic -dnull -noconsole -rcfile $(MAGIC_RC) > build/lef/dm_coder_magic.log 2>&1
	$(PYTHON) layout/lef_pins.py $@ spice/dm_coder.spice

doc/macro_layout.png: build/gds/dm_coder.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/dm_coder.gds $@

# the drawn core alone on its extracted netlist, for example make core-step CORNER=ff_hot
core-step: $(BUILT)
	signoff sim signoff/integrator.toml step --corner $(CORNER)

# OUTSIDE CI
# Each block's shortest bench at the crossings, and the overload case, with their results.
CROSSINGS := ss_hot_low,ff_hot_low,ss_cold_high,ff_hot_rcslow,ss_cold_rcfast

crossings: $(BUILT)
	signoff sim benches/stress.toml ota comparator clockgen step --corner $(CROSSINGS) \
		--samples 0 -j 4 --out build/crossings | tee build/crossings.log
	{ echo "Generated by make crossings; edit nothing here."; cat build/crossings.log; } > doc/crossings.txt

# the input slope at which OVL first rises, on a slope growing to sigma fs
onset: $(BUILT)
	signoff sim benches/stress.toml onset --corner $(CORNER) --out build/onset | tee build/onset.log
	{ echo "Generated by make onset; edit nothing here."; cat build/onset.log; } \
		> doc/onset_$(CORNER).txt

# the whole coder's step and idle runs at the worst crossing for the clock generator
crossings-coder: $(BUILT)
	signoff sim benches/stress.toml step idle --corner ss_cold_rcfast --samples 0 -j 2 \
		--out build/crossings_coder | tee build/crossings_coder.log
	{ echo "Generated by make crossings-coder; edit nothing here."; cat build/crossings_coder.log; } \
		> doc/crossings_coder.txt

# step linearity where the output stacks have least headroom, 85 C and 1.14 V (design review D7)
crossings-linearity: $(BUILT)
	signoff sim benches/stress.toml linearity --corner ss_hot_low,ff_hot_low \
		--samples 0 -j 2 --out build/crossings_linearity | tee build/crossings_linearity.log
	{ echo "Generated by make crossings-linearity; edit nothing here."; \
		cat build/crossings_linearity.log; } > doc/crossings_linearity.txt

overload: $(BUILT)
	signoff sim benches/stress.toml overload --corner $(CORNER) --out build/overload \
		| tee build/overload.log
	{ echo "Generated by make overload; edit nothing here."; cat build/overload.log; } \
		> doc/overload_$(CORNER).txt

# the extracted comparator's input offset over 30 mismatch samples and its kickback, at typical
comparator-offset: build/extracted/comparator_merged.spice
	signoff sim benches/comparator_offset.toml offset --corner tt --samples 30 -j 2 \
		--out build/comparator_offset | tee build/comparator_offset.log
	{ echo "Generated by make comparator-offset; edit nothing here."; cat build/comparator_offset.log; } \
		> doc/comparator_offset_tt.txt

# the flow's gate netlist at transistor level in place of the co-simulated RTL, step bench at typical
gates-step: $(BUILT)
	flow/run.sh
	$(PYTHON) flow/gates_spice.py $(GATES)/6_final.v $(GATES)/6_final.spef $(KIT_CELLS) \
		spice/dm_logic.spice build/gates/dm_logic.spice
	signoff sim benches/gates.toml step --corner tt --samples 0 --out build/gates_step \
		> build/gates_step.log 2>&1; status=$$?; cat build/gates_step.log; \
		{ echo "Generated by make gates-step; edit nothing here."; cat build/gates_step.log; } \
		> doc/gates_step_tt.txt; exit $$status

# DATASHEET PLOTS AND RECORDS
# The plots need only each run's data files and each corner's parameters.json, which the model
# bench writes once its simulations have ended cleanly, so a missed row does not stop them.

# datasheet plots from the step and idle benches and the model at typical
doc-plots: $(BUILT)
	rm -rf build/doc_runs
	-signoff sim signoff/coder.toml step idle model --corner tt --samples 0 -j 2 --out build/doc_runs
	$(PYTHON) doc/plots.py --runs build/doc_runs --model build/doc_runs \
		--source "make doc-plots, commit $$(git rev-parse --short HEAD)"

# the model's idle noise, source by source, at the three corners
noise-budget: $(BUILT)
	rm -rf build/budget_runs
	-signoff sim signoff/coder.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/budget_runs
	$(PYTHON) doc/plots.py --budget doc/noise_budget.txt --model build/budget_runs \
		--source "make noise-budget, commit $$(git rev-parse --short HEAD)"

# the largest sine against frequency, from the model at typical
overload-curve: $(BUILT)
	rm -rf build/overload_curve_runs
	-signoff sim signoff/coder.toml model --corner tt --samples 0 --out build/overload_curve_runs
	$(PYTHON) doc/plots.py --overload doc/overload_curve_tt.png --model build/overload_curve_runs \
		--source "make overload-curve, commit $$(git rev-parse --short HEAD)"

# the worst mismatch draw at the draws' record against the full record, at the three corners
draw-record: $(BUILT)
	rm -rf build/draw_runs
	-signoff sim signoff/coder.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/draw_runs
	$(PYTHON) doc/plots.py --draw-record doc/draw_record.txt --model build/draw_runs \
		--source "make draw-record, commit $$(git rev-parse --short HEAD)"

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The macro's two power-down runs take about 20 CPU-minutes each on two cores, so they start
# first, beside the others, and fill the cores that the coder's last idle runs leave free.
signoff: $(BUILT) $(LOGIC_GATES) build/lef/dm_coder.lef build/gates/dm_logic_lvs.spice
	@status=0; \
	signoff run signoff/macro.toml -j 2 > build/signoff_macro.log 2>&1 & macro=$$!; \
	for config in $(filter-out signoff/macro.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $$(nproc) || status=1; \
	done; \
	wait $$macro || status=1; \
	echo "signoff run signoff/macro.toml"; cat build/signoff_macro.log; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
