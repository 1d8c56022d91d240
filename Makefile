PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1

BUILD := build
TILE_CELLS := ring_s ring_l ring_nx10 ring_min ring_max mirror_s mirror_l mirror_nx5 mirror_nx10 mirror_q1 mirror_rmax mirror_split_rmax
TILE_CELLS += pair_s pair_l pair_nx10 pair_long pair_rmax
TILE_CELLS += rppd_s rppd_l rppd_min rppd_max
TILE_CELLS += cmim_s cmim_l cmim_min cmim_max cmim_big cmim_unit_s cmim_unit_l
TILE_CELLS += spiral_s spiral_l spiral_min spiral_max spiral_tap_min spiral_tap_max spiral_1n2 spiral_1n6
TILE_SOURCES := $(wildcard tiles/*.tcl models/*.tcl)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

LNA_SCHEMATICS := lna_core lna_test bias

.PHONY: all views layouts netlists own signoff test procedure routes crowding bias crossings review lock clean
.DELETE_ON_ERROR:

all: signoff

SPIRAL_CELLS := $(filter spiral_%,$(TILE_CELLS))

views: layouts netlists own
layouts: $(TILE_CELLS:%=$(BUILD)/gds/%.gds)
netlists: $(TILE_CELLS:%=$(BUILD)/netlist/%.spice) $(LNA_SCHEMATICS:%=$(BUILD)/netlist/%.spice)
own: $(SPIRAL_CELLS:%=$(BUILD)/own/%.spice)

# magic cannot extract an inductor, so each spiral tile's netlist comes from the pi model
$(BUILD)/own/%.spice: cells/%.tcl $(TILE_SOURCES) models/spiral_netlist.tcl
	tclsh models/spiral_netlist.tcl $* $@

$(BUILD)/gds/%.gds: cells/%.tcl $(TILE_SOURCES)
	@mkdir -p $(BUILD)/log
	TILE_CELL=$* TILE_BUILD=$(BUILD) $(MAGIC) tiles/build.tcl < /dev/null > $(BUILD)/log/$*.magic.log 2>&1 \
		|| { tail -20 $(BUILD)/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# xschem wants a .xschem folder in HOME, so it gets one of its own under build
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/netlist $(BUILD)/home/.xschem $(BUILD)/log
	cd $(BUILD)/netlist && HOME=$(abspath $(BUILD)/home) PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) $(XSCHEM) -o . $(abspath $<) \
		> $(abspath $(BUILD)/log/$*.xschem.log) 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

$(BUILD)/netlist/lna_test.spice: xschem/lna_core.sch xschem/lna_core.sym
$(BUILD)/netlist/bias.spice: xschem/iref.sch xschem/iref.sym

signoff: views
	signoff run signoff/tiles.toml
	signoff run signoff/lna.toml

MIRROR_CELLS := $(filter mirror_%,$(TILE_CELLS))
RING_CELLS := $(filter ring_%,$(TILE_CELLS))
PAIR_CELLS := $(filter pair_%,$(TILE_CELLS))
RPPD_CELLS := $(filter rppd_%,$(TILE_CELLS))
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

test: views
	tclsh tests/all.tcl
	status=0; for cell in $(RING_CELLS) $(RPPD_CELLS); do $(PYTHON_EXE) check/ring_centroid $(BUILD)/gds/$$cell.gds || status=1; done; exit $$status
	status=0; for cell in $(MIRROR_CELLS); do $(PYTHON_EXE) check/ring_centroid $(BUILD)/gds/$$cell.gds --groups IN OUT || status=1; done; exit $$status
	status=0; for cell in $(PAIR_CELLS); do $(PYTHON_EXE) check/ring_centroid $(BUILD)/gds/$$cell.gds --groups C1 C2 || status=1; done; exit $$status
	status=0; for cell in $(TILE_CELLS); do $(PYTHON_EXE) check/latchup_tie $(BUILD)/gds/$$cell.gds || status=1; done; exit $$status
	status=0; for cell in $(TILE_CELLS); do $(PYTHON_EXE) check/wide_metal_space $(BUILD)/gds/$$cell.gds || status=1; done; exit $$status
	tclsh benches/mirror_hand.tcl
	tclsh benches/mirror_wiring.tcl $(MIRROR_CELLS)
	@mkdir -p $(BUILD)/log
	signoff sim signoff/tiles.toml mirror --samples 40 > $(BUILD)/log/mirror_mismatch.log 2>&1 \
		|| { tail -20 $(BUILD)/log/mirror_mismatch.log; exit 1; }
	grep 'tt mismatch' $(BUILD)/log/mirror_mismatch.log
	signoff sim signoff/tiles.toml pair --samples 30 > $(BUILD)/log/pair_mismatch.log 2>&1 \
		|| { tail -20 $(BUILD)/log/pair_mismatch.log; exit 1; }
	grep 'tt mismatch' $(BUILD)/log/pair_mismatch.log
	tclsh benches/pair_hand.tcl $(BUILD)/signoff/tiles.sim.pair/spec/pair $(PAIR_CELLS)
	tclsh benches/spiral_hand.tcl
	signoff extract signoff/tiles.toml cmim_unit_s cmim_unit_l > $(BUILD)/log/cmim_extract.log 2>&1 \
		|| { tail -20 $(BUILD)/log/cmim_extract.log; exit 1; }
	tclsh benches/cmim_substrate.tcl cmim_unit_s cmim_unit_l
	tclsh design/verify.tcl design/sizing.tcl $(BUILD)/netlist/lna_test.spice
	signoff sim signoff/lna.toml bias --schematic --at vdd=1.5 --at temp=27 > $(BUILD)/log/bias_hand.log 2>&1 \
		|| { tail -20 $(BUILD)/log/bias_hand.log; exit 1; }
	tclsh benches/bias_hand.tcl $(BUILD)/signoff/lna.sim.bias/spec/bias
	$(MAKE) signoff

# the sizing procedure, then the schematics written from its sizing and its checks on their netlist
procedure:
	@mkdir -p $(BUILD)/procedure
	tclsh design/procedure.tcl > $(BUILD)/procedure/report.txt 2>&1 || { cat $(BUILD)/procedure/report.txt; exit 1; }
	cat $(BUILD)/procedure/report.txt
	tclsh xschem/lna_schematic.tcl design/sizing.tcl
	tclsh xschem/bias_schematic.tcl design/sizing.tcl
	tclsh benches/bias_bench.tcl design/sizing.tcl benches/bias.sp
	$(MAKE) $(LNA_SCHEMATICS:%=$(BUILD)/netlist/%.spice)
	tclsh design/verify.tcl design/sizing.tcl $(BUILD)/netlist/lna_test.spice
	$(MAKE) routes

# the route table of the floorplan at the sizing, from the route model
routes:
	tclsh design/route_table.tcl design/sizing.tcl doc/route_table.md

# the spiral and route models' crowding tables from their filament solution, on two worker processes
# (about 11 minutes, outside CI)
crowding:
	OPENBLAS_NUM_THREADS=1 $(PYTHON_EXE) models/crowding.py table models/crowding.tcl models/crowding.lib
	OPENBLAS_NUM_THREADS=1 $(PYTHON_EXE) models/crowding.py routes models/crowding_routes.tcl

# the bias network's start-up ramps and its mismatch run, outside CI
bias: $(BUILD)/netlist/bias.spice
	@mkdir -p $(BUILD)/log
	tclsh benches/startup.tcl $(BUILD)/netlist/bias.spice $(BUILD)/startup
	signoff sim signoff/lna.toml bias --schematic --samples 40 --at vdd=1.5 --at temp=27 > $(BUILD)/log/bias_mismatch.log 2>&1 \
		|| { tail -20 $(BUILD)/log/bias_mismatch.log; exit 1; }
	grep 'mismatch' $(BUILD)/log/bias_mismatch.log

# the crossings that the specification's ranges allow, outside CI
crossings: views
	signoff run signoff/crossings.toml

# shortest runs behind the design review rows, outside CI
review:
	@mkdir -p $(BUILD)/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/review/
	cd $(BUILD)/review && for deck in soa_osdi source_noise_temperature; do \
		PDK=ihp-sg13g2 ngspice -b $(abspath design/review)/$$deck.sp > $$deck.log 2>&1 || exit 1; \
		echo "$$deck:"; grep -E 'exceeded|= ' $$deck.log; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
