# W and L of one role from its drain current and inversion coefficient, IC = ID L/(I0 W)

namespace eval vouch::size {
    variable keys {type id ic length finger multiple corner wmin lmin}
    variable required {type id ic length}
    variable settle_steps 50
    variable settle_tolerance 1e-9
    variable tables {}
}

# A role is a dict: type, id (A, or with a suffix such as 125n), ic, length (a listed
# length in um, or thesis), and optionally finger (W per finger in um), multiple (the
# finger count's step that the role's layout pattern needs), corner, and for the thesis
# rule wmin and lmin, the width it keeps and the length it starts from.
proc vouch::size::role {role {table_path {}}} {
    set role [check_role $role]
    dict with role {}
    set device [vouch::kit::device $type]
    set table [table $table_path]

    if {$length eq "thesis"} {
        lassign [thesis_rule $id $ic $lmin [dict get $device lmax] $wmin \
            [list vouch::size::table_i0 $table $type $corner]] width length
        set values [vouch::i0::at $table $type $corner $length]
    } else {
        set values [vouch::i0::at $table $type $corner $length 1]
        set width [expr {$id * $length / ([dict get $values i0] * $ic)}]
    }
    lassign [fingers $width $finger [dict get $device wmax] $multiple] count finger_width
    vouch::kit::check_range $type $length $finger_width
    set total [expr {$count * $finger_width}]
    dict create type $type corner $corner id $id ic_target $ic \
        w $total l $length fingers $count finger $finger_width \
        ic [expr {$id * $length / ([dict get $values i0] * $total)}] \
        i0 [dict get $values i0] n [dict get $values n]
}

proc vouch::size::check_role {role} {
    variable keys
    variable required
    vouch::check_dict $role $keys $required "the role"
    set type [dict get $role type]
    set device [vouch::kit::device $type]
    dict set role id [vouch::units::positive [dict get $role id] "role id"]
    dict set role ic [vouch::units::positive [dict get $role ic] "role ic"]

    set length [dict get $role length]
    if {$length ne "thesis"} {
        set length [vouch::units::number $length "role length"]
        set listed [vouch::kit::lengths $type]
        set match [lsearch -inline -exact -real $listed $length]
        if {$match eq {}} {
            error "role length $length um is not a listed length of $type ([join $listed {, }] um) or thesis"
        }
        dict set role length $match
    }
    if {[dict exists $role finger]} {
        dict set role finger [vouch::units::positive [dict get $role finger] "role finger"]
    } else {
        dict set role finger {}
    }
    if {[dict exists $role multiple]} {
        set multiple [dict get $role multiple]
        if {![string is integer -strict $multiple] || $multiple < 1} {
            error "role multiple must be a whole number of at least 1, not '$multiple'"
        }
        if {$multiple > 1 && [dict get $role finger] eq {}} {
            error "role multiple needs a finger width"
        }
    } else {
        dict set role multiple 1
    }
    if {[dict exists $role wmin]} {
        if {$length ne "thesis"} {
            error "role wmin applies to the thesis length rule only"
        }
        dict set role wmin [vouch::units::positive [dict get $role wmin] "role wmin"]
    } else {
        dict set role wmin [dict get $device wmin]
    }
    if {[dict exists $role lmin]} {
        if {$length ne "thesis"} {
            error "role lmin applies to the thesis length rule only"
        }
        set lmin [vouch::units::positive [dict get $role lmin] "role lmin"]
        if {$lmin < [dict get $device lmin] || $lmin > [dict get $device lmax]} {
            error "out of model range: role lmin $lmin um lies outside [dict get $device lmin] to [dict get $device lmax] um"
        }
        dict set role lmin $lmin
    } else {
        dict set role lmin [dict get $device lmin]
    }
    if {![dict exists $role corner]} {
        dict set role corner tt
    }
    return $role
}

proc vouch::size::table {path} {
    variable tables
    if {$path eq {}} {
        set path [vouch::i0::default_table]
    }
    if {![file readable $path]} {
        error "I0 table $path not found"
    }
    set key [list [file normalize $path] [file mtime $path] [file size $path]]
    if {![dict exists $tables $key]} {
        dict set tables $key [vouch::i0::load $path]
    }
    dict get $tables $key
}

proc vouch::size::table_i0 {table type corner length} {
    dict get [vouch::i0::at $table $type $corner $length] i0
}

# The reference thesis's rule: start at the minimum L, and where W would fall under
# WMIN, stretch L until W comes back to WMIN, taking I0 at each new L from I0_COMMAND.
# A stretch that passes LMAX is tried at LMAX, because I0 moves with L, and only a W
# still under WMIN there is out of range.
proc vouch::size::thesis_rule {id ic lmin lmax wmin i0_command} {
    variable settle_steps
    variable settle_tolerance
    set length $lmin
    set width [expr {$id * $length / ([{*}$i0_command $length] * $ic)}]
    if {$width >= $wmin} {
        return [list $width $length]
    }
    for {set step 0} {$step < $settle_steps} {incr step} {
        set length [expr {min($length * $wmin / $width, $lmax)}]
        set width [expr {$id * $length / ([{*}$i0_command $length] * $ic)}]
        if {abs($width / $wmin - 1) <= $settle_tolerance} {
            return [list $wmin $length]
        }
        if {$length == $lmax && $width < $wmin} {
            error "out of model range: W = [format %.4g $width] um at L = $lmax um, under the minimum of $wmin um"
        }
    }
    error "L did not settle in $settle_steps steps"
}

# Whole fingers: with a finger width, the count among the multiples of MULTIPLE whose IC
# lies nearest the target (nearest in log, so the choice turns at the geometric mean of
# two counts, and a W under 0.71 times the smallest count has no count within that
# distance); without one, the fewest equal fingers that each stay inside the model's width.
proc vouch::size::fingers {width finger wmax {multiple 1}} {
    if {$finger eq {}} {
        set count [expr {max(1, int(ceil($width / $wmax)))}]
        return [list $count [expr {$width / $count}]]
    }
    set ratio [expr {double($width) / $finger / $multiple}]
    if {$ratio < sqrt(0.5)} {
        if {$multiple == 1} {
            error "W = [format %.4g $width] um is under one finger of [format %g $finger] um; take a narrower finger"
        }
        error "W = [format %.4g $width] um is under one pattern of $multiple fingers of [format %g $finger] um; take a narrower finger"
    }
    set lower [expr {max(1, int(floor($ratio)))}]
    set upper [expr {$lower + 1}]
    if {$ratio <= $lower || abs(log($ratio / $lower)) <= abs(log($upper / $ratio))} {
        return [list [expr {$lower * $multiple}] $finger]
    }
    return [list [expr {$upper * $multiple}] $finger]
}
