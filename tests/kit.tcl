# The kit's cmim and rhigh figures, read from its ngspice model files, for hand values

# A number from the kit's model file FILE, found by PATTERN between the lines START and STOP
proc kit_number {file start stop pattern} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $file]
    set lines [split [read_file $path "kit model file"] \n]
    set first [lsearch -regexp $lines $start]
    if {$first < 0} {
        error "$file has no line '$start'"
    }
    set span {}
    foreach line [lrange $lines $first end] {
        lappend span $line
        if {[llength $span] > 1 && [regexp $stop $line]} {
            break
        }
    }
    if {![regexp -line $pattern [join $span \n] -> text]} {
        error "$file: '$pattern' is not in the part from '$start'"
    }
    vouch::units::number $text "$file $pattern"
}

# One cap_cmim of W by L um at tt, in F: area and edge capacitance
proc cmim_hand {w l} {
    # cmim_core takes w and l in um, so CJ is per um2 and CJSW per um
    set area [kit_number cornerCAP.lib {^\.LIB cap_typ\s*$} {^\.ENDL} {cap_carea\s*=\s*(\S+)}]
    set edge [kit_number capacitors_mod.lib {^\.model cmim_core\s} {^\s*$} {CJSW\s*=\s*([^\s)]+)}]
    expr {$area * $w * $l + $edge * 2 * ($w + $l)}
}

# One rhigh of W by L um at tt, in ohm: sheet times squares and two ends
proc rhigh_hand {w l} {
    # The subcircuit narrows w once and the model's xw (in um) once more; each end adds rzspec/w
    set sheet [kit_number cornerRES.lib {^\.LIB res_typ\s*$} {^\.ENDL} {rsh_rhigh\s*=\s*(\S+)}]
    set span {^\.subckt rhigh\s}
    set narrowing [kit_number resistors_mod.lib $span {^\.ends} {weff\s*=\s*w\s*-\s*(\S+)}]
    set offset [kit_number resistors_mod.lib $span {^\.ends} {\mxw\s*=\s*(\S+)}]
    set end [kit_number resistors_mod.lib $span {^\.ends} {rzspec\s*=\s*(\S+)}]
    set squares [expr {$l / ($w - $narrowing * 1e6 + $offset)}]
    expr {$sheet * $squares + 2 * $end / ($w * 1e-6)}
}
