SHELL := bash
.SHELLFLAGS := -o pipefail -c
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Magic crashes (exit 139, no message) when HOME is unset or empty, so it then gets an empty
# home of its own under build/
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Magic writes rhigh without EXTBlock and nSD; every GDS is finished after Magic writes it
FINISH_GDS := $${PYTHON_EXE:?must name a Python with the klayout module} layout/finish_gds.py
LEAVES := $(basename $(notdir $(wildcard layout/leaf/*.mag)))
LEAF_GDS := $(LEAVES:%=build/gds/%.gds)
TIES := ptap_piece ptap_corner ntap_piece ntap_corner
CONFIG := signoff/baseband_amp.toml
VOUCH := $(wildcard bin/vouch vouch/*.tcl vouch/templates/*.tcl)

.DELETE_ON_ERROR:

.PHONY: all layout schematics i0 i0-table sweep sweep-full sweep-speed size size-full size-design psrr-study crossings unit-tests tie-lvs rules wiring signoff guard test clean

all: layout i0 sweep size signoff

AMP_VIEWS := build/cells/baseband_amp.spice build/cells/baseband_amp_devices.inc

PASSIVE_VIEWS := build/cells/cap_array.spice build/cells/r1_string.spice

GROUP_CELLS := pair_cascode nmos_bank pmos_load second_stage pmos_bias
GROUP_VIEWS := $(GROUP_CELLS:%=build/cells/%.spice)

# Cells tiled from the design source, each by layout/tile_CELL.tcl
TILED := pair_cascode nmos_bank pmos_load second_stage pmos_bias cap_array r1_string

layout: $(LEAF_GDS) $(TILED:%=build/gds/%.gds) $(AMP_VIEWS) $(PASSIVE_VIEWS) $(GROUP_VIEWS)

# Magic reports a script error and still exits 0, so each GDS is checked for afterwards.
$(LEAF_GDS) &: $(wildcard layout/leaf/*.mag) layout/leaf_gds.tcl layout/finish_gds.py
	@mkdir -p build/gds
	rm -f $(LEAF_GDS)
	$(MAGIC) layout/leaf_gds.tcl < /dev/null > build/leaf_gds.log 2>&1
	@for gds in $(LEAF_GDS); do test -s $$gds || { echo "missing $$gds, see build/leaf_gds.log"; exit 1; }; done
	@for cell in $(LEAVES); do $(FINISH_GDS) build/gds/$$cell.gds $$cell || { rm -f $(LEAF_GDS); exit 1; }; done

TILE_SOURCES := layout/draw.tcl layout/tiler.tcl layout/group_tiler.tcl design/groups.tcl design/baseband_amp.tcl design/amp.tcl design/pair.tcl design/passives.tcl vouch/units.tcl $(wildcard layout/leaf/*.mag) layout/finish_gds.py

$(TILED:%=build/gds/%.gds): build/gds/%.gds: layout/tile_%.tcl $(TILE_SOURCES)
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/tile_$*.tcl < /dev/null > build/tile_$*.log 2>&1
	@test -s $@ || { echo "missing $@, see build/tile_$*.log"; exit 1; }
	@$(FINISH_GDS) $@ $*

$(AMP_VIEWS) &: cells/gen_baseband_amp.tcl design/baseband_amp.tcl design/amp.tcl design/pair.tcl vouch/units.tcl
	@mkdir -p build/cells
	tclsh cells/gen_baseband_amp.tcl design/baseband_amp.tcl $(AMP_VIEWS)

$(PASSIVE_VIEWS) &: cells/gen_passives.tcl design/baseband_amp.tcl design/passives.tcl design/pair.tcl
	@mkdir -p build/cells
	tclsh cells/gen_passives.tcl design/baseband_amp.tcl $(PASSIVE_VIEWS)

$(GROUP_VIEWS) &: cells/gen_groups.tcl design/groups.tcl design/baseband_amp.tcl design/amp.tcl design/pair.tcl vouch/units.tcl
	@mkdir -p build/cells
	tclsh cells/gen_groups.tcl design/baseband_amp.tcl $(foreach cell,$(GROUP_CELLS),$(cell) build/cells/$(cell).spice)

# Rewrites the committed schematics and the benches' device list; signoff's rebuilt
# check compares them with build/cells
schematics:
	tclsh cells/gen_baseband_amp.tcl design/baseband_amp.tcl cells/baseband_amp.spice benches/baseband_amp_devices.inc
	tclsh cells/gen_passives.tcl design/baseband_amp.tcl cells/cap_array.spice cells/r1_string.spice
	tclsh cells/gen_groups.tcl design/baseband_amp.tcl $(foreach cell,$(GROUP_CELLS),$(cell) cells/$(cell).spice)

# I0 and n of both device types at the locked corners, with the IC = 1 check
i0: build/vouch/i0.tsv

build/vouch/i0.tsv: $(VOUCH) signoff/baseband_amp.limits.toml
	@mkdir -p build/vouch
	rm -f $@
	tclsh bin/vouch i0 -out build/vouch | tee build/vouch/i0.txt

# Rewrites the committed table; signoff's rebuilt check compares it with build/vouch
i0-table: build/vouch/i0.tsv
	cp build/vouch/i0.tsv vouch/data/i0.tsv

# The short cascode sweep; it takes a few seconds, so it always runs and prints its ranked table
sweep:
	@mkdir -p build/sweep
	tclsh bin/vouch sweep sweeps/cascode_short.tcl | tee build/sweep/cascode_short.txt

# The cascode study, outside CI: the full grid on hv NMOS and hv PMOS, the fixed runs at
# VBDIFF = 0 V, the speed bench on the full grid's first 200 points, and the study report
STUDY_SWEEPS := cascode_full cascode_full_p cascode_zero cascode_zero_p

sweep-full:
	@mkdir -p build/sweep build/bench
	@for name in $(STUDY_SWEEPS); do tclsh bin/vouch sweep sweeps/$$name.tcl | tee build/sweep/$$name.txt || exit 1; done
	tclsh studies/speed/sweep_speed.tcl sweeps/cascode_full.tcl 200 build/bench/sweep_speed_full | tee build/bench/sweep_speed_full.txt
	tclsh studies/cascode/study.tcl

# The amplifier's short search: a cut of the full grid around its choice, which must choose
# the committed design source; signoff compares build/sweep/baseband_amp_short/baseband_amp.tcl
# with design/baseband_amp.tcl
size:
	@mkdir -p build/sweep
	tclsh bin/vouch sweep sweeps/baseband_amp_short.tcl | tee build/sweep/baseband_amp_short.txt

# The amplifier's full search, outside CI; rewrites the sizing report doc/sizing.md
size-full:
	@mkdir -p build/sweep
	tclsh bin/vouch sweep sweeps/baseband_amp_full.tcl | tee build/sweep/baseband_amp_full.txt
	cp build/sweep/baseband_amp_full/sizing.md doc/sizing.md

# Rewrites the committed design source from the short search, then the schematics from it
size-design: size
	cp build/sweep/baseband_amp_short/baseband_amp.tcl design/baseband_amp.tcl
	$(MAKE) schematics

# The amplifier's PSRR at 100 Hz beside its open-loop differential and supply gains, outside CI
psrr-study:
	@mkdir -p build/psrr
	tclsh studies/psrr/run.tcl | tee build/psrr/supply_gain.txt

# The committed schematic at the corners beyond the locked set, outside CI; rewrites doc/crossings.md
# with the committed table of the design before the mend
crossings:
	@mkdir -p build/crossings
	tclsh studies/crossings/run.tcl --table build/crossings/table.md --doc doc/crossings.md --before studies/crossings/before_mend.md

# Vouch's bias search against the reference thesis's method on 20 points, outside CI
sweep-speed:
	@mkdir -p build/bench
	tclsh studies/speed/sweep_speed.tcl | tee build/bench/sweep_speed.txt

unit-tests: layout
	tclsh tests/all.tcl

tie-lvs: $(TIES:%=build/gds/%.gds)
	@for cell in $(TIES); do tclsh rules/tie_lvs.tcl build/gds/$$cell.gds cells/leaf/$$cell.spice || exit 1; done

# Own layout rules (latch-up distance, wide-metal spacing, guard rings) on every built layout
rules: layout
	tclsh rules/run.tcl | tee build/rules.log

# Wiring of the first-stage outputs inside each group cell, from signoff's extraction
WIRING_NETS := pair_cascode:O1,X pmos_load:O1,X second_stage:O1
WIRING_CELLS := $(foreach entry,$(WIRING_NETS),$(firstword $(subst :, ,$(entry))))

wiring: $(WIRING_CELLS:%=build/gds/%.gds)
	signoff extract $(CONFIG) $(WIRING_CELLS)
	@for entry in $(WIRING_NETS); do cell=$${entry%%:*}; nets=$${entry#*:}; \
		tclsh layout/wiring.tcl build/extracted/$$cell.spice $$cell $${nets//,/ } || exit 1; done

signoff: layout i0
	signoff run $(CONFIG) | tee build/signoff.log

guard:
	tclsh signoff/pending_guard.tcl build/signoff/baseband_amp/report.json signoff/pending

test: layout i0
	$(MAKE) sweep
	$(MAKE) size
	$(MAKE) unit-tests
	$(MAKE) tie-lvs
	$(MAKE) rules
	$(MAKE) wiring
	$(MAKE) signoff
	$(MAKE) guard

clean:
	rm -rf build
