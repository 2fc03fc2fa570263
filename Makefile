PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIM := signoff sim signoff/achora.toml
RTL := rtl/sar.sv rtl/sar_cosim.sv

.PHONY: all deps rtl gds layout_plot gmid cal test pytest signoff pending crossings mismatch_ff_cold mismatch_cal master_trial switch_ron comparator clean

all: deps rtl gds gmid cal

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@for tool in signoff ngspice iverilog vvp yosys; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

gds:
	mkdir -p build/gds
	$(PYTHON) scripts/gm_cell_layout.py build/gds/gm_cell.gds

layout_plot: gds
	$(PYTHON) scripts/gm_cell_plot.py build/gds/gm_cell.gds doc/gm_cell_layout.png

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

# design-review cases that are not rows of the specification; results go to doc/design_notes.rst
master_trial: rtl
	for corner in tt ss_cold ss_hot; do $(SIM) master_trial --corner $$corner; done

switch_ron:
	for corner in ss_cold ss_hot; do $(SIM) switch_ron --corner $$corner; done
	$(SIM) switch_ron --corner ff_cold --at vdd=1.62

comparator:
	$(SIM) comparator --corner ss_cold

mismatch_ff_cold:
	$(SIM) gm_loops --corner ff_cold --samples 30

# the calibrated code and edge of 8 fixed-seed samples at the ends of the tuning range
mismatch_cal: rtl gds
	$(SIM) cal --corner ss_hot,ff_cold --samples 8 --out build/signoff/mismatch_cal

crossings: rtl
	for bench in gm_loops buffer comparator; do \
	  $(SIM) $$bench --corner ss_cold; \
	  $(SIM) $$bench --corner ff_hot --at vdd=1.62; \
	done

clean:
	rm -rf build
