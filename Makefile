PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := bias_gen clock_gen code_logic ota_p ota_n sc_network ramp_core core_ctl comparator ref_hold
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/cicada_ramp.toml

.PHONY: all setup netlist layout layout-plot main test signoff clean decompose crossings mirror-mc model-curves

all: netlist

netlist: $(NETLISTS)

# xschem fails without a folder of its own under HOME, and its netlist carries the absolute path of the schematic
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@sed -i '/^\*\* sch_path:/d' $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ramp_core.gds build/layout/ramp_core.pex.spice

build/layout/ramp_core.gds: layout/ramp_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/ramp_core.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@

# the ports of the flat extraction are put in the schematic's order, which the decks use;
# xschem continues a long .subckt line on + lines, which are joined here
build/layout/ramp_core.pex.spice: build/layout/ramp_core.gds layout/ramp_core_pex.tcl layout/order_caps.py build/cells/ramp_core.spice
	@rm -f $@ build/layout/ramp_core_flat.spice
	$(MAGIC) layout/ramp_core_pex.tcl </dev/null >build/layout_pex.log 2>&1 || { tail -20 build/layout_pex.log; exit 1; }
	@grep -q '^\.subckt ramp_core_flat$$' build/layout/ramp_core_flat.spice || { echo "flat extraction has no .subckt line"; exit 1; }
	sed -e "s/^\.subckt ramp_core_flat$$/$$(awk '/^\.subckt ramp_core /{l=$$0; c=1; next} c && /^\+/{l=l substr($$0, 2); next} c{exit} END{print l}' build/cells/ramp_core.spice)/" -e 's/^\.ends$$/.ends ramp_core/' build/layout/ramp_core_flat.spice > $@
	$(PYTHON) layout/order_caps.py $@

# the layout picture of the datasheet
layout-plot: build/layout/ramp_core.gds
	klayout -zz -rd gds=build/layout/ramp_core.gds -rd png=doc/ramp_core_layout.png -r layout/plot.py

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# the whole ramp generator at typical and code 32, through the function bench
main: setup netlist layout
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) benches/measure.py function build/signoff/cicada_ramp.sim.function/spec/function/tt --plot build/cicada_ramp_tt.png
	@echo "plot: build/cicada_ramp_tt.png"

test: setup netlist
	$(PYTHON) -m pytest -q tests

# frequency error decomposition at every corner and at -40 and 125 C at typical; make -j5 runs them side by side
DECOMPOSE_tt := --corner tt
DECOMPOSE_ss_cold := --corner ss_cold
DECOMPOSE_ff_hot := --corner ff_hot
DECOMPOSE_tt_cold := --corner tt --at temp=-40
DECOMPOSE_tt_hot := --corner tt --at temp=125
DECOMPOSE := tt ss_cold ff_hot tt_cold tt_hot

decompose: $(DECOMPOSE:%=build/decompose/%.txt)
	@for run in $(DECOMPOSE); do printf '%-8s ' $$run; grep -h '^decompose' build/decompose/$$run.txt | sed 's/^decompose [a-z_]*: //'; done

build/decompose/%.txt: netlist
	@mkdir -p build/decompose
	signoff sim $(CONFIG) decompose $(DECOMPOSE_$*) --out build/decompose/$* > $@

# the model bench at every corner and at -40 and 125 C at typical, then the model's curves for the datasheet
MODEL_RUNS := $(DECOMPOSE)

model-curves: $(MODEL_RUNS:%=build/model/%.txt)
	$(PYTHON) model/curves.py $(foreach run,$(MODEL_RUNS),--run $(run)=build/model/$(run)) --out doc

# signoff sim exits 1 on a missed row too; only a run that gave no value stops here
build/model/%.txt: netlist
	@mkdir -p build/model
	signoff sim $(CONFIG) model $(DECOMPOSE_$*) --out build/model/$* > $@ || { grep -q '^row .* missed' $@ && ! grep -q 'not measured' $@; }

# every block bench once at the crossings of process, supply, temperature and passives beyond the locked corners
crossings: netlist
	bash benches/blocks/crossings.sh > build/crossings.log 2>&1 || { cat build/crossings.log; exit 1; }
	@cat build/crossings.log

# dc monte carlo of m8 and the charge sources, 200 samples at tt and ss_cold
mirror-mc: build/cells/ramp_core.spice
	$(PYTHON) benches/mirror_mc.py --corner tt --corner ss_cold

# the counter through ORFS on sky130hd to detailed route, timed at the slow and fast corners
.PHONY: flow flow-plot
flow:
	bash flow/run.sh

# the routed counter's picture in doc/, from the last make flow
flow-plot:
	klayout -zz -rd gds=build/flow/orfs/results/sky130hd/ramp_counter/base/6_final.gds -rd png=doc/ramp_counter_layout.png -r layout/plot.py

signoff: netlist layout
	for config in signoff/cicada_ramp.toml signoff/ramp_core.toml; do signoff run $$config || exit 1; done

clean:
	rm -rf build

# charge per path from one supply edge, schematic core
.PHONY: kick-paths
kick-paths: netlist
	$(PYTHON) benches/kick_paths.py --corner tt --corner ss_cold --corner ff_hot
