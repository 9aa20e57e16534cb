PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := bias_gen clock_gen code_logic ota_p ota_n sc_network ramp_core comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/cicada_ramp.toml

.PHONY: all netlist main test ci signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem fails without a folder of its own under HOME, and its netlist carries the absolute path of the schematic
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@sed -i '/^\*\* sch_path:/d' $@

main: netlist
	mkdir -p build/main
	cd build/main && ngspice -b ../../benches/main.sp > main.log 2>&1 || { tail -20 main.log; exit 1; }
	$(PYTHON) benches/measure.py main build/main/wave.txt --plot build/main/cicada_ramp_tt.png

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
