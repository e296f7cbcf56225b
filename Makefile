CELLS := inmux lf_res bank_c2 bank_c3 opamp cmamp comparator dac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist layout test run trim crossings plot clean testmode sweeps plots long

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and when many start in one second
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@test -s $@

# Leaf cells first, then the two levels of the core that place them
LAYOUTS := opamp cmamp lf_res bank_c3 bank_c2 ctdsm_core_open ctdsm_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ctdsm_core.mag

build/layout/ctdsm_core.mag: $(LAYOUTS:%=layout/%.tcl) layout/bank_array.tcl layout/bank_draw.tcl
	@mkdir -p build/layout
	for cell in $(LAYOUTS); do $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 || exit 1; done
	@test -s $@

# Picture of the drawn core, from the GDS that the extraction writes
PYTHON_EXE ?= /opt/eda/bin/python3
plot: layout
	signoff extract signoff/core.toml ctdsm_core
	$(PYTHON_EXE) layout/plot.py build/extracted/ctdsm_core.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/plots/core_layout.png

clean:
	rm -rf build

build/.deps: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: build/.deps netlist
	PYTHONPATH=python python3 -m pytest -q tests

# Modulator at tt: one function run and the model's long run, their spectra and figures
run: build/.deps netlist layout
	signoff sim signoff/ctdsm.toml function --corner tt --out build/run
	signoff sim signoff/ctdsm.toml model --corner tt --out build/run-model
	PYTHONPATH=python python3 -m ctdsm.report --runs build/run --png build/run/spectrum.png \
	  --model-runs build/run-model --model-png build/run/model_spectrum.png \
	  --t0 1e-6 --amplitude 0.5012 --vdd 'v(vdds)' --source 'v(vdds)' 'i(vvdd)' --source 'v(vcms)' 'i(vvcm)' \
	  --source 'v(vrefps)' 'i(vvrefp)' --source 'v(vrefns)' 'i(vvrefn)' \
	  --source 'v(vthps)' 'i(vvthp)' --source 'v(vthns)' 'i(vvthn)'

# Trim search at each sign-off corner, then the code table from what it found.
# A table that differs from the search fails the sim's row, so its exit status
# is ignored here; the writer fails on a log without exactly one code.
trim: build/.deps netlist
	for corner in tt ss_cold ff_hot; do \
	  rm -rf build/trim/$$corner; \
	  signoff sim signoff/ctdsm.toml trim --corner $$corner --out build/trim/$$corner || true; \
	done
	PYTHONPATH=python python3 -m ctdsm.trim write --typical build/trim/tt/spec/trim/tt/command.log \
	  --high build/trim/ss_cold/spec/trim/ss_cold/command.log --low build/trim/ff_hot/spec/trim/ff_hot/command.log

# Each block's shortest bench at the corner crossings, outside CI
crossings: build/.deps netlist
	PYTHONPATH=python python3 -m ctdsm.crossings --out doc/crossings.md

# Test mode at each sign-off corner and level, the logic in Icarus through d_cosim, outside CI
testmode: build/.deps netlist
	@mkdir -p build/testmode
	iverilog -g2012 -o build/testmode/testmode.vvp logic/testmode.sv
	PYTHONPATH=python python3 -m ctdsm.testmode run --workers $(or $(WORKERS),9) --out doc/testmode.md

# Model sweeps over level, bank code, opamp bandwidth and the resistor set at each sign-off corner, outside CI
sweeps: build/.deps netlist layout
	PYTHONPATH=python python3 -m ctdsm.sweeps --out doc/sweeps.md

# Four 4096-clock transistor records at tt and ss_cold against the model, outside CI.
# A record takes 25 to 50 minutes on one thread, so WORKERS records run at once.
long: build/.deps netlist layout
	PYTHONPATH=python python3 -m ctdsm.long --workers $(or $(WORKERS),4) --out doc/long.md

# Datasheet curves from the model and loop benches at tt, and the sweeps' record if there is one
plots: build/.deps netlist
	PYTHONPATH=python python3 -m ctdsm.plots
