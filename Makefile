PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIM := signoff sim signoff/achora.toml
RTL := rtl/sar.sv rtl/sar_cosim.sv

.PHONY: all deps rtl gds layout_plot datasheet gmid cal test pytest signoff pending sar_bench sar_flow crossings noise_breakdown plate_charge mismatch_ff_cold mismatch_cal master_trial switch_ron comparator clean

all: deps rtl gds gmid cal

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@for tool in signoff ngspice iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

gds:
	mkdir -p build/gds
	$(PYTHON) scripts/gm_cell_layout.py build/gds/gm_cell.gds

layout_plot: gds
	$(PYTHON) scripts/gm_cell_plot.py build/gds/gm_cell.gds doc/gm_cell_layout.png

# plots of doc/datasheet.rst from a finished signoff run of signoff/achora.toml
DATASHEET_RUN ?= build/signoff/achora

datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN)

gmid:
	$(PYTHON) scripts/gmid.py

cal: rtl gds
	$(SIM) cal --corner tt

test: deps rtl gds pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the logic's testbench in Icarus, and the OpenROAD flow (build/sar_bench, build/sar_flow)
sar_bench:
	$(PYTHON) scripts/sar_bench.py

sar_flow:
	$(PYTHON) scripts/sar_flow.py

# design-review cases that are not rows of the specification; results go to doc/design_notes.rst
master_trial: rtl gds
	for corner in tt ss_cold ss_hot; do $(SIM) master_trial --corner $$corner; done

switch_ron: gds
	for corner in ss_cold ss_hot; do $(SIM) switch_ron --corner $$corner; done
	$(SIM) switch_ron --corner ff_cold --at vdd=1.62

comparator: gds
	$(SIM) comparator --corner ss_cold

mismatch_ff_cold: gds
	$(SIM) gm_loops --corner ff_cold --samples 30

# the calibrated code and edge of 8 fixed-seed samples at the ends of the tuning range
mismatch_cal: rtl gds
	$(SIM) cal --corner ss_hot,ff_cold --samples 8 --out build/signoff/mismatch_cal

# each block's shortest bench once at the crossings, outside CI, two jobs at a time (the cal bench's job runs
# two transients at once); figures and rows go to
# build/crossings/*.log, and the target fails if a row is missed or a run gives no value
CROSS := signoff sim crossings/achora.toml
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_passive_low_cold,ss_passive_low_hot,ff_passive_high_cold,ff_passive_high_hot
CROSSING_BENCHES := cal master_trial startup gm_loops buffer comparator switch_ron range_unit

crossings: rtl gds
	@mkdir -p build/crossings
	-$(CROSS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/blocks > build/crossings/blocks.log 2>&1
	-$(CROSS) startup_ramp --corner tt,$(CROSSING_CORNERS) -j 2 --out build/crossings/ramp > build/crossings/ramp.log 2>&1
	@grep -hE '^row ' build/crossings/blocks.log build/crossings/ramp.log
	@! grep -qhE '^row .*(missed|not measured)|SIGNOFF ERROR' build/crossings/blocks.log build/crossings/ramp.log

# one range_unit open under the 400 khz tone for 10 ms at the five corners, outside CI; its worst plate
# voltage is the initial condition of the range_change bench
plate_charge:
	$(CROSS) plate_charge --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/plate_charge

# one gm_cell's output noise by device, on the schematic because extraction renames the devices, at the
# tune level of the code that the model bench finds at each corner; figures go to build/noise_breakdown/*.log
NOISE_CORNERS := tt ff_cold

noise_breakdown: gds
	@mkdir -p build/noise_breakdown
	@for corner in $(NOISE_CORNERS); do \
	  $(SIM) model --corner $$corner --schematic --out build/noise_breakdown/model_$$corner > build/noise_breakdown/model_$$corner.log 2>&1 || exit 1; \
	  vt=$$($(PYTHON) -c "import json, sys; print(json.load(open(sys.argv[1]))['noise']['vtune_v'])" build/noise_breakdown/model_$$corner/spec/model/$$corner/model_parameters.json) || exit 1; \
	  $(CROSS) noise_breakdown --corner $$corner --schematic --at vt=$$vt --out build/noise_breakdown/$$corner > build/noise_breakdown/$$corner.log 2>&1 || exit 1; \
	  grep -hE '^(vtune_mv|total_|shares_)' build/noise_breakdown/$$corner/spec/noise_breakdown/*/run.log; \
	  ! grep -qE '^row .*(missed|not measured)|SIGNOFF ERROR' build/noise_breakdown/$$corner.log || exit 1; \
	done

clean:
	rm -rf build
