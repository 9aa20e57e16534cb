PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := bias_gen clock_gen code_logic ota_p ota_n sc_network ramp_core core_ctl comparator ref_hold
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/cicada_ramp.toml

.PHONY: all setup netlist main test signoff clean mirror-mc

all: netlist

netlist: $(NETLISTS)

# xschem fails without a folder of its own under HOME, and its netlist carries the absolute path of the schematic
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@sed -i '/^\*\* sch_path:/d' $@

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# the whole ramp generator at typical and code 32, through the function bench
main: setup netlist
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/measure.py function build/signoff/cicada_ramp.sim.function/spec/function/tt --plot build/cicada_ramp_tt.png
	@echo "plot: build/cicada_ramp_tt.png"

test: setup netlist
	$(PYTHON) -m pytest -q tests

# dc monte carlo of m8 and the charge sources, 200 samples at tt and ss_cold
mirror-mc: build/cells/ramp_core.spice
	$(PYTHON) benches/mirror_mc.py --corner tt --corner ss_cold

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
