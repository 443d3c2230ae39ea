# pmos_load tiler runs on other design sources and patched copies, through Magic, and the built cell

source tests/bench.tcl
source tests/magic.tcl
source tests/extracted.tcl
source tests/tiles.tcl
source rules/files.tcl
source design/groups.tcl

namespace eval pmos {
    variable design_path design/baseband_amp.tcl
    variable design [amp::load $design_path]
}

proc pmos::folder {name} {
    fresh_folder pmos_load $name
}

proc pmos::tile {design_text name} {
    tile_cell pmos_load $design_text [folder $name]
}

# The tiler run in a copy of layout/, design/ and vouch/ with PATCH applied
proc pmos::tile_patched {patch name} {
    set folder [folder $name]
    file copy layout design vouch $folder
    exec patch -s -p1 -d $folder < $patch
    set gds [file join $folder pmos_load.gds]
    set here [pwd]
    cd $folder
    try {
        lassign [magic_run layout/tile_pmos_load.tcl [list GROUPS_GDS $gds]] code text
    } finally {
        cd $here
    }
    list $code $text $gds
}

proc pmos::device_counts {gds name} {
    ::device_counts [magic_extract $gds pmos_load [folder $name]] pmos_load
}

# Left and right x in um of the Metal2 pin shape (10/2) under the text LABEL (10/25), and the
# left x of the cell's Metal1, the ring's outer edge
proc pmos::metal2_pin {gds label} {
    if {![file readable $gds]} {
        error "layout $gds not found"
    }
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
pins = db.Region(top.begin_shapes_rec(layout.layer(10, 2)))
texts = db.Texts(top.begin_shapes_rec(layout.layer(10, 25))).with_text(sys.argv[2], False)
held = pins.interacting(texts).merged()
ring = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).bbox()
if held.count() != 1:
    sys.exit(f"{held.count()} Metal2 pin shapes hold {sys.argv[2]}")
box = held.bbox()
print(f"{box.left * layout.dbu:.3f} {box.right * layout.dbu:.3f} {ring.left * layout.dbu:.3f}")
}
    exec $::env(PYTHON_EXE) -c $script $gds $label
}

test pmos_load-other-counts {a design with a load of 2 + 2 and cascodes of 3 + 3 tiles, every finger on its nets} -body {
    set text "[read_file $pmos::design_path {design source}]\ndict set amp roles load fingers 2\ndict set amp roles cascode_p fingers 3\n"
    lassign [pmos::tile $text other_counts] code message gds
    if {$code || ![file exists $gds]} {
        error "the tiler wrote no $gds: $message"
    }
    set path [file join [file dirname $gds] design.tcl]
    set cell_groups [groups::cell $path [amp::load $path] pmos_load]
    list [dict get $cell_groups load rows] [dict get $cell_groups cascode_p rows] [pmos::device_counts $gds other_counts_extract]
} -result {ABBA ABABBA {{O1/VBPC/p1/VDD 5} 3 {VDD/VDD/VDD/VDD 2} 2 {VDD/VDD/VDD/VDD 5} 2 {X/VBPC/p2/VDD 5} 3 {p1/X/VDD/VDD 2} 2 {p2/X/VDD/VDD 2} 2}}

test pmos_load-garbled-design {a garbled design source is refused and writes no GDS} -body {
    lassign [pmos::tile "dict set amp roles \{\n" garbled_design] code message gds
    list $code [string match "*tile_pmos_load:*" $message] [file exists $gds]
} -result {1 1 0}

test pmos_load-other-leaf {a load of L = 1 um is refused, because the tiler draws it with the 5 um leaves only} -body {
    set text "[read_file $pmos::design_path {design source}]\ndict set amp roles load {type sg13_hv_pmos w 2 l 1 fingers 3 id 250n}\n"
    lassign [pmos::tile $text other_leaf] code message gds
    list $code [string match "*group load uses hvp_unit_1u and hvp_dummy_1u*" $message] [file exists $gds]
} -result {1 1 0}

test pmos_load-two-rows {a load dealt into two rows is refused and writes no GDS} -body {
    lassign [pmos::tile_patched tests/faults/pmos_load_two_rows.patch two_rows] code message gds
    list $code [string match "*group load comes in 2 rows*the tiler places one*" $message] [file exists $gds]
} -result {1 1 0}

test pmos_load-swapped-cascodes {cascodes whose sources and drains are not the load's as drawn are refused} -body {
    lassign [pmos::tile_patched tests/faults/pmos_load_cascodes_swapped.patch swapped] code message gds
    list $code [string match "*not wired as the tiler draws them*" $message] [file exists $gds]
} -result {1 1 0}

# The cell that make layout built
test pmos_load-built {the built cell holds the design source's fingers on their nets, with a dummy at each row end} -body {
    set cell_groups [groups::cell $pmos::design_path $pmos::design pmos_load]
    set load [dict get $pmos::design roles load fingers]
    set cascode [dict get $pmos::design roles cascode_p fingers]
    set expected [dict create "O1/VBPC/p1/VDD 5" $cascode "VDD/VDD/VDD/VDD 2" 2 "VDD/VDD/VDD/VDD 5" 2 \
        "X/VBPC/p2/VDD 5" $cascode "p1/X/VDD/VDD 2" $load "p2/X/VDD/VDD 2" $load]
    set found [pmos::device_counts build/gds/pmos_load.gds built]
    expr {$found eq $expected ? "match" : "$found against $expected"}
} -result match

test pmos_load-ring {rules/run.tcl finds every gate of the load and its cascodes inside one ntap ring} -body {
    set gates 0
    dict for {group spec} [groups::cell $pmos::design_path $pmos::design pmos_load] {
        set rows [dict get $spec rows]
        incr gates [expr {[string length [join $rows ""]] + 2 * [llength $rows]}]
    }
    set code [catch {exec tclsh rules/run.tcl --rule guard_ring pmos_load 2>@1} text]
    list $code [regexp -line "^guard_ring pmos_load: 0 violations; gates in hvp_unit_5u, hvp_dummy_5u, hvp_unit_0u5, hvp_dummy_0u5 $gates, merged ntap ties 1$" $text]
} -result {0 1}

test pmos_load-size {the built cell is no wider than pair_cascode, which it sits above} -body {
    lassign [layout_size build/gds/pmos_load.gds] width height area
    lassign [layout_size build/gds/pair_cascode.gds] below
    puts [format "pmos_load: %.2f by %.2f um, %.1f um2 over every layer; pair_cascode %.2f um wide" $width $height $area $below]
    expr {$width <= $below ? "fits" : "$width um against $below um"}
} -result fits

test pmos_load-size-missing {a missing layout fails the size} -body {
    list [catch {layout_size build/gds/no_load.gds} message] $message
} -result {1 {layout build/gds/no_load.gds not found}}

test pmos_load-o1-left {O1 leaves the built cell on Metal2 over the ring's left side} -body {
    lassign [pmos::metal2_pin build/gds/pmos_load.gds O1] left right ring
    puts "pmos_load: O1 on Metal2 from $left to $right um, the ring's outer edge at $ring um"
    expr {$left <= $ring ? "left" : "O1 ends at $left um"}
} -result left

test pmos_load-o1-missing {a label with no Metal2 pin fails} -body {
    list [catch {pmos::metal2_pin build/gds/pmos_load.gds VBPC} message] $message
} -result {1 {0 Metal2 pin shapes hold VBPC}}
