# The passive leaves cmim_unit and rhigh_segment: finishing Magic's GDS, the extracted
# devices against the design source, and each unit's value in ngspice against the kit by hand

source tests/bench.tcl
source tests/magic.tcl
source tests/kit.tcl
source design/amp.tcl

namespace eval passive_leaves {}

proc passive_leaves::folder {name} {
    fresh_folder passives $name
}

proc passive_leaves::bytes {path} {
    if {![file readable $path]} {
        error "$path not found"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# GDS of a leaf as Magic writes it, before finishing
proc passive_leaves::magic_gds {cell path} {
    set folder [file dirname $path]
    set script [write_text [file join $folder write.tcl] [join [list \
        "addpath [file normalize layout/leaf]" \
        "load $cell" \
        "gds write [file normalize $path]" \
        "quit -noprompt"] \n]\n]
    magic_run $script {}
    if {![file size $path]} {
        error "Magic wrote no $path"
    }
    return $path
}

proc passive_leaves::finish {args} {
    set code [catch {exec $::env(PYTHON_EXE) layout/finish_gds.py {*}$args 2>@1} text]
    list $code $text
}

# Magic's flat extraction of TOP from a GDS, as netlist text
proc passive_leaves::extract {gds top name} {
    read_file [magic_extract $gds $top [folder $name]] "extracted netlist"
}

proc passive_leaves::ports {netlist top} {
    if {![regexp -line "^\\.subckt $top (.*)$" $netlist -> ports]} {
        error "the extracted netlist has no subcircuit $top"
    }
    return $ports
}

proc passive_leaves::devices {netlist model} {
    regexp -all -inline -line "^X\\S+ .* ${model}(?: .*)?\$" $netlist
}

# The one device of MODEL in an extracted netlist, as its parameters
proc passive_leaves::device {netlist model} {
    set lines [devices $netlist $model]
    if {[llength $lines] != 1} {
        error "[llength $lines] $model devices extracted, not 1"
    }
    set words [lindex $lines 0]
    lrange $words [expr {[lsearch -exact $words $model] + 1}] end
}

# w and l of a device's parameters in um
proc passive_leaves::size {parameters} {
    set size {}
    foreach parameter $parameters {
        if {[regexp {^([wl])=(\S+)$} $parameter -> name value]} {
            dict set size $name [expr {[vouch::units::positive $value $name] * 1e6}]
        }
    }
    if {![dict exists $size w] || ![dict exists $size l]} {
        error "no w and l in '$parameters'"
    }
    return $size
}

proc passive_leaves::verdict {what measured hand unit} {
    if {[near $measured $hand 0.05]} {
        return "within 5 %"
    }
    format "%s %.4g %s against %.4g %s by hand" $what $measured $unit $hand $unit
}

# Finishing Magic's GDS

test passives-finish-rhigh {Magic finds no rhigh in the rhigh segment as Magic writes it, and one after finishing} -body {
    set folder [passive_leaves::folder finish_rhigh]
    set gds [passive_leaves::magic_gds rhigh_segment [file join $folder rhigh_segment.gds]]
    set before [passive_leaves::extract $gds rhigh_segment finish_rhigh_before]
    lassign [passive_leaves::finish $gds rhigh_segment] code text
    set after [passive_leaves::extract $gds rhigh_segment finish_rhigh_after]
    set size [passive_leaves::size [passive_leaves::device $after rhigh]]
    list [passive_leaves::ports $before rhigh_segment] [llength [passive_leaves::devices $before rhigh]] \
        $code [llength [passive_leaves::devices $after rhigh]] [within [dict get $size w] 1 1e-6] [within [dict get $size l] 1 1e-6]
} -result {{A B SUB} 0 0 1 1 1}

test passives-finish-no-rhigh {a GDS with no rhigh is left byte for byte} -body {
    set folder [passive_leaves::folder finish_no_rhigh]
    set gds [file join $folder ptap_piece.gds]
    file copy build/gds/ptap_piece.gds $gds
    set before [passive_leaves::bytes $gds]
    lassign [passive_leaves::finish $gds ptap_piece] code text
    list $code [expr {[string length $before] > 0}] [expr {[passive_leaves::bytes $gds] eq $before}]
} -result {0 1 1}

test passives-finish-twice {a second run changes nothing, after a first run that did} -body {
    set folder [passive_leaves::folder finish_twice]
    set gds [passive_leaves::magic_gds rhigh_segment [file join $folder rhigh_segment.gds]]
    set written [passive_leaves::bytes $gds]
    lassign [passive_leaves::finish $gds rhigh_segment] first
    set finished [passive_leaves::bytes $gds]
    lassign [passive_leaves::finish $gds rhigh_segment] second
    list $first $second [expr {$finished ne $written}] [expr {[passive_leaves::bytes $gds] eq $finished}]
} -result {0 0 1 1}

test passives-finish-missing-file {a missing GDS fails with a message} -body {
    set gds [file join [passive_leaves::folder finish_missing] none.gds]
    lassign [passive_leaves::finish $gds rhigh_segment] code text
    list $code [string match "*none.gds not found*" $text]
} -result {1 1}

test passives-finish-not-gds {a file that is no GDS fails with a message and is left as it was} -body {
    set gds [write_text [file join [passive_leaves::folder finish_not_gds] text.gds] "not a stream file\n"]
    lassign [passive_leaves::finish $gds rhigh_segment] code text
    list $code [string match "*is not a GDS file*" $text] [expr {[passive_leaves::bytes $gds] eq "not a stream file\n"}]
} -result {1 1 1}

test passives-finish-missing-top {a top cell that the GDS lacks fails with a message and leaves the file} -body {
    set folder [passive_leaves::folder finish_missing_top]
    set gds [passive_leaves::magic_gds rhigh_segment [file join $folder rhigh_segment.gds]]
    set before [passive_leaves::bytes $gds]
    lassign [passive_leaves::finish $gds no_such_cell] code text
    list $code [string match "*has no cell no_such_cell*" $text] [expr {[passive_leaves::bytes $gds] eq $before}]
} -result {1 1 1}

# Extracted devices against the design source

test passives-cmim-size {the built cmim_unit holds one cap_cmim of the design source's unit} -body {
    set unit [dict get [amp::load design/baseband_amp.tcl] cmim]
    set netlist [passive_leaves::extract build/gds/cmim_unit.gds cmim_unit cmim_size]
    set size [passive_leaves::size [passive_leaves::device $netlist cap_cmim]]
    list [passive_leaves::ports $netlist cmim_unit] \
        [within [dict get $size w] [dict get $unit w] 1e-6] [within [dict get $size l] [dict get $unit l] 1e-6]
} -result {{PLUS MINUS} 1 1}

test passives-rhigh-size {the built rhigh_segment holds one rhigh of the design source's unit} -body {
    set unit [dict get [amp::load design/baseband_amp.tcl] rhigh]
    set netlist [passive_leaves::extract build/gds/rhigh_segment.gds rhigh_segment rhigh_size]
    set size [passive_leaves::size [passive_leaves::device $netlist rhigh]]
    list [passive_leaves::ports $netlist rhigh_segment] \
        [within [dict get $size w] [dict get $unit w] 1e-6] [within [dict get $size l] [dict get $unit l] 1e-6]
} -result {{A B SUB} 1 1}

# Second calculation: the extracted unit in ngspice against the kit's figures by hand

test passives-cmim-hand {the extracted cmim unit's capacitance at tt lies within 5 % of area and edge capacitance by hand} -body {
    set netlist [passive_leaves::extract build/gds/cmim_unit.gds cmim_unit cmim_hand]
    set parameters [passive_leaves::device $netlist cap_cmim]
    set deck [join [list "* one cmim unit, 1 V AC at 1 MHz" \
        ".lib cornerCAP.lib cap_typ" \
        "V1 plus 0 dc 0 ac 1" \
        "X1 plus 0 cap_cmim $parameters" \
        ".control" \
        "ac lin 1 1meg 1meg" \
        "let c_ff = abs(i(v1)) / (2 * pi * 1e6) * 1e15" \
        {echo "c_ff = $&c_ff"} \
        ".endc" ".end"] \n]\n
    set figures [vouch::spice::run [passive_leaves::folder cmim_hand_run] cmim $deck {c_ff}]

    set size [passive_leaves::size $parameters]
    set hand [expr {[cmim_hand [dict get $size w] [dict get $size l]] * 1e15}]
    passive_leaves::verdict C [dict get $figures c_ff] $hand fF
} -result {within 5 %}

test passives-rhigh-hand {the extracted rhigh segment's resistance at tt lies within 5 % of sheet, squares and ends by hand} -body {
    set netlist [passive_leaves::extract build/gds/rhigh_segment.gds rhigh_segment rhigh_hand]
    set parameters [passive_leaves::device $netlist rhigh]
    set deck [join [list "* one rhigh segment, 0.1 V across, body at ground" \
        ".lib cornerRES.lib res_typ" \
        "V1 a 0 dc 0.1" \
        "X1 a 0 0 rhigh $parameters" \
        ".control" \
        "op" \
        "let r_ohm = 0.1 / abs(i(v1))" \
        {echo "r_ohm = $&r_ohm"} \
        ".endc" ".end"] \n]\n
    set figures [vouch::spice::run [passive_leaves::folder rhigh_hand_run] rhigh $deck {r_ohm}]

    set size [passive_leaves::size $parameters]
    set hand [rhigh_hand [dict get $size w] [dict get $size l]]
    passive_leaves::verdict R [dict get $figures r_ohm] $hand ohm
} -result {within 5 %}
