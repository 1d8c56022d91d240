PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1

BUILD := build
TILE_CELLS := ring_s ring_l ring_nx10 ring_min ring_max mirror_s mirror_l mirror_nx5 mirror_nx10
TILE_CELLS += cmim_s cmim_l
TILE_SOURCES := $(wildcard tiles/*.tcl)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all views layouts netlists signoff test review lock clean
.DELETE_ON_ERROR:

all: signoff

views: layouts netlists
layouts: $(TILE_CELLS:%=$(BUILD)/gds/%.gds)
netlists: $(TILE_CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/gds/%.gds: cells/%.tcl $(TILE_SOURCES)
	@mkdir -p $(BUILD)/log
	TILE_CELL=$* TILE_BUILD=$(BUILD) $(MAGIC) tiles/build.tcl < /dev/null > $(BUILD)/log/$*.magic.log 2>&1 \
		|| { tail -20 $(BUILD)/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# xschem wants a .xschem folder in HOME, so it gets one of its own under build
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/home/.xschem $(BUILD)/log
	cd $(BUILD)/netlist && HOME=$(abspath $(BUILD)/home) PDK=ihp-sg13g2 $(XSCHEM) -o . $(abspath $<) \
		> $(abspath $(BUILD)/log/$*.xschem.log) 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

signoff: views
	signoff run signoff/tiles.toml
	signoff run signoff/lna.toml

MIRROR_CELLS := $(filter mirror_%,$(TILE_CELLS))

test: views
	tclsh tests/all.tcl
	tclsh benches/mirror_hand.tcl
	tclsh benches/mirror_wiring.tcl $(MIRROR_CELLS)
	@mkdir -p $(BUILD)/log
	signoff sim signoff/tiles.toml mirror --samples 40 > $(BUILD)/log/mirror_mismatch.log 2>&1 \
		|| { tail -20 $(BUILD)/log/mirror_mismatch.log; exit 1; }
	grep 'tt mismatch' $(BUILD)/log/mirror_mismatch.log
	$(MAKE) signoff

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
