# sirtrim build: netlists every schematic and compiles the search

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem exits 1 without a netlist where HOME has no .xschem, and runs started together
# need the undo buffer in memory
XSCHEM := mkdir -p $(HOME)/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

all: cells rtl layout

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: xschem/%.sch
	@mkdir -p build/cells
	cd xschem && $(XSCHEM) -o ../build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/search.vvp

build/rtl/search.vvp: rtl/search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn blocks; each Magic run has a working folder of its own, since Magic writes every cell it
# draws there and the generators' cell names repeat from block to block
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := gm_core fbnet cmfb fcsum outstage dac bias por comparator lshift

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@rm -rf build/layout/$*.work && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -5 magic.log; exit 1; }
	cp build/layout/$*.work/$*.gds $@

calib: all
	signoff sim signoff/sirtrim.toml calib --corner tt --samples 0 --at bridge_offset_mv=0.6

# the model of errors and noise at tt, nominal, with its parameters; the residual against bridge
# offset goes to build/model/residual_tt.csv
model: all
	signoff sim signoff/sirtrim.toml model --corner tt --samples 0 --out build/signoff/model

# what CI checks: the sign-off of every configuration in signoff/, each to its verdict, then the
# benches' own measurements on signals with known answers
# analog.toml and drawn.toml are parts that the configurations include, not configurations
CONFIGS := $(filter-out %.limits.toml signoff/analog.toml signoff/drawn.toml,$(wildcard signoff/*.toml))

test: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== search loaded under a path with capitals"; /usr/bin/python3 tests/search_path.py || status=1; \
	echo "== bench measurements"; python3 tests/measure.py || status=1; \
	echo "== top-level symbol"; python3 tests/symbol.py || status=1; \
	echo "== logic and flow report tests"; /usr/bin/python3 tests/logic.py || status=1; \
	echo "== model"; /usr/bin/python3 tests/test_model.py || status=1; exit $$status

# tables and curves of the datasheet, from the folder of a sign-off run of signoff/sirtrim.toml
DATASHEET_RUN ?= build/signoff/sirtrim

# The model's rows are judged over ±20 mV, so at ±25 mV the samples whose own offset takes them past
# the span miss them and the sim exits 1. The script checks that every sweep is there.
datasheet:
	signoff sim signoff/sirtrim.toml model --corner tt --samples 16 --at span_mv=25 -j 8 --out build/datasheet/model || true
	/usr/bin/python3 scripts/datasheet.py $(DATASHEET_RUN) build/datasheet/model

# corners the sign-off leaves out, run once outside CI and recorded in doc/crossings.rst
CROSSINGS := ss_hot_3v0 ss_hot_3v6 ff_cold_3v0 ff_cold_3v6 ff_hot_3v0 ss_cold_rclow
CROSSING_BENCHES := por ac loop thd noise gm_noise supply lshift backfeed

crossings: $(CROSSINGS:%=build/crossings/%.log)
	@cat $^ > build/crossings/summary.log
	@grep -h "FAILED\|ngspice: " $^ || true

build/crossings/%.log: all
	@mkdir -p build/crossings
	@rm -f $@
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $* --out build/crossings/$*.$$bench >> $@ 2>&1 \
	    || echo "FAILED: $$bench at $*" >> $@; done
	signoff sim crossings/crossings.toml recover --corner $* --at dir=-1,1 --out build/crossings/$*.recover >> $@ 2>&1 \
	  || echo "FAILED: recover at $*" >> $@
	signoff sim crossings/crossings.toml calib --corner $* --at bridge_offset_mv=-20,20 --out build/crossings/$*.calib >> $@ 2>&1 \
	  || echo "FAILED: calib at $*" >> $@

# recorded runs outside CI, one corner a run (RECORD_CORNER=ss)
RECORD_CORNER ?= tt

calib-late-vref: all
	signoff sim signoff/sirtrim.toml calib_hold -j 2 --out build/signoff/calib-late-vref \
		--corner $(RECORD_CORNER) --samples 4 --at vref_ramp_ms=10 --at bridge_offset_mv=-20,20

# The bench has no row, so the nominal case needs a run of its own.
calib-supply-step: all
	status=0; \
	signoff sim signoff/sirtrim.toml calib_supply_step -j 2 --out build/signoff/calib-supply-step \
		--corner $(RECORD_CORNER) --at bridge_offset_mv=-20,0.6,20 || status=1; \
	signoff sim signoff/sirtrim.toml calib_supply_step -j 2 --out build/signoff/calib-supply-step-samples \
		--corner $(RECORD_CORNER) --samples 4 --at bridge_offset_mv=-20,0.6,20 || status=1; \
	exit $$status

# The calibration at the benches' reltol (ngspice's default 1e-3) and at 1e-4, five bridge
# offsets, tt and ss, for the numerical spread of the residual in the document "Recorded runs".
calib-reltol: all
	signoff sim signoff/sirtrim.toml calib -j 4 --samples 0 --out build/signoff/calib-reltol --corner tt,ss \
		--at bridge_offset_mv=-20,-9.7,0.6,11.3,20 --at solver_reltol=1e-3,1e-4

# the level shifter at its hardest corners, and at ss with avdd at 3.6 V
level-shifter: all
	status=0; \
	for corner in ss ff; do \
	  signoff sim signoff/sirtrim.toml lshift --corner $$corner --out build/signoff/level-shifter-$$corner || status=1; done; \
	signoff sim signoff/sirtrim.toml lshift --corner ss --at vdd=3.6 --out build/signoff/level-shifter-ss-3v6 || status=1; \
	exit $$status

# the search's benches, as the sign-off runs them, with their work under build/
logic:
	SIGNOFF_DIR=build/logic tb/logic.sh

flow:
	SIGNOFF_DIR=build/flow flow/run.sh

# the drawn blocks side by side, as placed for the assembly: the amplifier's signal path on top,
# the trim path below
blocks-png: layout
	$(PYTHON_EXE) layout/blocks.py build/layout/blocks.gds doc/blocks_layout.png \
	  $(foreach block,fbnet gm_core fcsum outstage cmfb bias,build/layout/$(block).gds) + \
	  $(foreach block,dac lshift comparator por,build/layout/$(block).gds)

# picture of the routed search, from the flow's GDS
search-png: build/flow/orfs/results/sky130hd/search/base/6_final.gds
	$(PYTHON_EXE) flow/png.py $< doc/search_layout.png

build/flow/orfs/results/sky130hd/search/base/6_final.gds:
	$(MAKE) flow

.PHONY: all cells rtl layout blocks-png calib model calib-late-vref calib-supply-step calib-reltol test datasheet crossings clean logic flow search-png level-shifter
clean:
	rm -rf build
