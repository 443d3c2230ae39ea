# The PMOS bias cell: its tiler on other design sources, and Magic's extraction of the cell
# that make layout built

source tests/bench.tcl
source tests/magic.tcl
source tests/extracted.tcl
source tests/tiles.tcl
source rules/files.tcl
source design/groups.tcl

namespace eval bias {
    variable design_path design/baseband_amp.tcl
    variable design [amp::load $design_path]
}

proc bias::folder {name} {
    fresh_folder pmos_bias $name
}

proc bias::tile {design_text name} {
    tile_cell pmos_bias $design_text [folder $name]
}

# The bulk of every device in NETLIST, as design device (or dummy) to bulk nets. A device is
# known by its drain, gate and source, either way round; a device that matches no design
# device or dummy fails.
proc bias::bulks {netlist cell_groups} {
    set wanted [dict create]
    dict for {group spec} $cell_groups {
        dict for {letter entry} [dict get $spec devices] {
            lassign $entry device drain gate source
            dict set wanted [list $drain $gate $source] $device
            dict set wanted [list $source $gate $drain] $device
        }
    }
    set result [dict create]
    foreach device [extracted::devices $netlist pmos_bias] {
        lassign $device name type drain gate source bulk
        if {$drain eq $gate && $source eq $gate} {
            dict lappend result dummy $bulk
        } elseif {[dict exists $wanted [list $drain $gate $source]]} {
            dict lappend result [dict get $wanted [list $drain $gate $source]] $bulk
        } else {
            error "$netlist: device $name (drain $drain, gate $gate, source $source) is no device of pmos_bias"
        }
    }
    set sorted [dict create]
    foreach key [lsort [dict keys $result]] {
        dict set sorted $key [lsort [dict get $result $key]]
    }
    return $sorted
}

set bias_groups [groups::cell $bias::design_path $bias::design pmos_bias]
set bias_netlist [magic_extract build/gds/pmos_bias.gds pmos_bias [bias::folder extract]]

test pmos_bias-bulks {M19's bulk is on VCN and the other four devices' on VDD, with each row's dummies on its bulk} -body {
    bias::bulks $bias_netlist $bias_groups
} -result {M15 VDD M16 VDD M17 VDD M19 VCN M20 VDD dummy {VCN VCN VDD VDD}}

test pmos_bias-separate-wells {VCN and VDD stay two nets in the extraction} -body {
    set nets {}
    foreach device [extracted::devices $bias_netlist pmos_bias] {
        lappend nets {*}[lrange $device 2 5]
    }
    list [expr {"VCN" in $nets}] [expr {"VDD" in $nets}]
} -result {1 1}

test pmos_bias-size {the cell's size and area, with the outer ring's NWell as its bounding box} -body {
    lassign [layout_size build/gds/pmos_bias.gds] width height area
    puts [format "pmos_bias: %.2f by %.2f um, %.1f um2" $width $height $area]
    # ring inside a multiple of 2.4 um, plus the ring and its NWell on both sides
    lmap side [list $width $height] {
        set pieces [expr {($side - 2 * 1.22) / 2.4}]
        expr {abs($pieces - round($pieces)) < 1e-6}
    }
} -result {1 1}

test pmos_bias-bulks-merged {a netlist whose wells were joined, so VCN's devices read VDD, shows M19 on VDD} -body {
    set netlist [write_text [file join [bias::folder merged] pmos_bias.spice] [join {
        ".subckt pmos_bias TAIL VCASC VBPC VCN VSS VDD"
        "X1 VCN VCN VCN VDD sg13_hv_pmos w=0.3u l=10u"
        "X2 VSS VSS VCN VDD sg13_hv_pmos w=0.3u l=10u"
        "X3 TAIL TAIL VCASC VDD sg13_hv_pmos w=0.3u l=10u"
        ".ends"
    } \n]]
    bias::bulks $netlist $bias_groups
} -result {M15 VDD M19 VDD dummy VDD}

test pmos_bias-bulks-stray {a device on no role's nets fails, and so does a missing netlist} -body {
    set netlist [write_text [file join [bias::folder stray] pmos_bias.spice] [join {
        ".subckt pmos_bias TAIL VCASC VBPC VCN VSS VDD"
        "X1 VSS VBPC VCN VDD sg13_hv_pmos w=0.3u l=10u"
        ".ends"
    } \n]]
    list [catch {bias::bulks $netlist $bias_groups} first] [string match "*device X1 (drain VSS, gate VBPC, source VCN) is no device of pmos_bias" $first] \
        [catch {bias::bulks build/extracted/no_bias.spice $bias_groups} second] $second
} -result {1 1 1 {netlist build/extracted/no_bias.spice not found}}

# Tiler runs on other design sources, through Magic

test pmos_bias-garbled-design {a garbled design source is refused and writes no GDS} -body {
    lassign [bias::tile "dict set amp roles \{\n" garbled_design] code message gds
    list $code [string match "*tile_pmos_bias:*" $message] [file exists $gds]
} -result {1 1 0}

test pmos_bias-two-fingers {a bias role of two fingers is refused with the design source's message} -body {
    set text "[read_file $bias::design_path {design source}]\ndict set amp roles vbdiff fingers 2\n"
    lassign [bias::tile $text two_fingers] code message gds
    list $code [string match "*group bias_vdd is a row of single devices, and vbdiff has 2 fingers*" $message] [file exists $gds]
} -result {1 1 0}

test pmos_bias-other-leaf {M19 at another length is refused, because the tiler knows the 10 um leaves only} -body {
    set text "[read_file $bias::design_path {design source}]\ndict set amp roles cascode_bias l 5\n"
    lassign [bias::tile $text other_leaf] code message gds
    list $code [string match "*group bias_vcn uses hvp_unit_5u and hvp_dummy_5u*" $message] [file exists $gds]
} -result {1 1 0}
