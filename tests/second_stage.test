# second_stage tiler runs on other design sources, through Magic, and the cell that make layout built

source tests/bench.tcl
source tests/magic.tcl
source tests/extracted.tcl
source tests/tiles.tcl

namespace eval stage {
    variable design_path design/baseband_amp.tcl
}

proc stage::folder {name} {
    fresh_folder second_stage $name
}

proc stage::tile {text name} {
    tile_cell second_stage $text [folder $name]
}

proc stage::design_with {lines} {
    variable design_path
    return "[read_file $design_path {design source}]\n[join $lines \n]\n"
}

# Device counts of Magic's flat extraction
proc stage::device_counts {gds name} {
    set leaves {ntap_piece ntap_corner hvp_unit_1u hvp_dummy_1u}
    ::device_counts [magic_extract $gds second_stage [folder $name] 0 $leaves] second_stage
}

# Each port's pin box on Metal2 (10/2) or Metal1 (8/2) and the box of the ntap ring's
# diffusion (1/0 under the ring), in um, read with KLayout
proc stage::pins {gds} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for number, pin in ((10, 2), (8, 2)):
    labels = db.Texts(top.begin_shapes_rec(layout.layer(number, 25)))
    shapes = db.Region(top.begin_shapes_rec(layout.layer(number, pin)))
    shapes.merge()
    for text in labels.each():
        for polygon in shapes.each():
            if polygon.bbox().contains(text.bbox().center()) and text.string in ("O1", "OUT", "VDD"):
                box = polygon.bbox()
                print(text.string, box.left / 1000, box.right / 1000)
active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
box = active.bbox()
print("ring", box.left / 1000, box.right / 1000)
}
    set output [exec $::env(PYTHON_EXE) - $gds << $script]
    set result {}
    foreach {name left right} [regexp -all -inline {\S+} $output] {
        if {![dict exists $result $name]} {
            dict set result $name [list $left $right]
        }
    }
    return $result
}

test second_stage-garbled-design {a garbled design source is refused and writes no GDS} -body {
    lassign [stage::tile "dict set amp roles \{\n" garbled] code message gds
    list $code [string match "*tile_second_stage:*" $message] [file exists $gds]
} -result {1 1 0}

test second_stage-other-leaf {M9 of another length is refused, because the tiler knows hvp_unit_1u only} -body {
    lassign [stage::tile [stage::design_with {{dict set amp roles m9 l 5}}] other_leaf] code message gds
    list $code [string match "*no geometry for leaf hvp_unit_5u*" $message] [file exists $gds]
} -result {1 1 0}

test second_stage-five-fingers {a design with five fingers of M9 tiles with every finger on its nets} -body {
    lassign [stage::tile [stage::design_with {{dict set amp roles m9 fingers 5}}] five] code message gds
    if {$code || ![file exists $gds]} {
        error "the tiler wrote no $gds: $message"
    }
    set counts [stage::device_counts $gds five_extract]
    list [dict size $counts] [dict get $counts "OUT/O1/VDD/VDD 5"] [dict get $counts "VDD/VDD/VDD/VDD 5"]
} -result {2 5 2}

test second_stage-built {the built cell holds the design source's fingers of M9 and two dummies} -body {
    set design [amp::load $stage::design_path]
    set fingers [dict get $design roles m9 fingers]
    set counts [stage::device_counts build/gds/second_stage.gds built_extract]
    list [dict size $counts] [expr {[dict get $counts "OUT/O1/VDD/VDD 5"] == $fingers}] [dict get $counts "VDD/VDD/VDD/VDD 5"]
} -result {2 1 2}

test second_stage-port-sides {O1 leaves past the ring on the right, OUT on the left} -body {
    set pins [stage::pins build/gds/second_stage.gds]
    lassign [dict get $pins ring] ring_left ring_right
    list [expr {[lindex [dict get $pins O1] 1] > $ring_right}] [expr {[lindex [dict get $pins OUT] 0] < $ring_left}] \
        [dict exists $pins VDD]
} -result {1 1 1}
