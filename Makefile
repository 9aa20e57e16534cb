PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := bias_gen clock_gen code_logic ota_p ota_n sc_network ramp_core core_ctl comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/cicada_ramp.toml

.PHONY: all setup netlist layout main test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem fails without a folder of its own under HOME, and its netlist carries the absolute path of the schematic
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@sed -i '/^\*\* sch_path:/d' $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ramp_core.gds

build/layout/ramp_core.gds: layout/ramp_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/ramp_core.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# the whole ramp generator at typical and code 32, through the function bench
main: setup netlist
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/measure.py function build/signoff/cicada_ramp.sim.function/spec/function/tt --plot build/cicada_ramp_tt.png
	@echo "plot: build/cicada_ramp_tt.png"

test: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
