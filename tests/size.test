# Sizing one role from ID and IC, and the exponential grid

lappend auto_path [pwd]
package require vouch

proc size {args} {
    vouch::size::role $args
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Model range, just inside and just past each edge

foreach {name type length finger} {
    nmos-l-low sg13_hv_nmos 0.45 5
    nmos-l-high sg13_hv_nmos 10 5
    pmos-l-low sg13_hv_pmos 0.4 5
    pmos-l-high sg13_hv_pmos 10 5
    w-low sg13_hv_nmos 3 0.3
    w-high sg13_hv_pmos 3 10
} {
    test range-$name-inside "$type L = $length um, W per finger = $finger um lies inside the model range" -body {
        vouch::kit::check_range $type $length $finger
    } -result {}
}

foreach {name type length finger} {
    nmos-l-low sg13_hv_nmos 0.449 5
    nmos-l-high sg13_hv_nmos 10.001 5
    pmos-l-low sg13_hv_pmos 0.399 5
    pmos-l-high sg13_hv_pmos 10.001 5
    w-low sg13_hv_nmos 3 0.299
    w-high sg13_hv_pmos 3 10.001
} {
    test range-$name-outside "$type L = $length um, W per finger = $finger um lies outside the model range" -body {
        vouch::kit::check_range $type $length $finger
    } -returnCodes error -match glob -result {out of model range: *}
}

test range-nmos-l-between {NMOS at 0.42 um is out of range although PMOS there is not} -body {
    list [catch {vouch::kit::check_range sg13_hv_nmos 0.42 5}] [catch {vouch::kit::check_range sg13_hv_pmos 0.42 5}]
} -result {1 0}

# Listed lengths

test size-listed {a listed length takes I0 at that length, and W follows from IC} -body {
    set sized [size type sg13_hv_nmos id 125n ic 0.06 length 3]
    set i0 [dict get [vouch::i0::at [vouch::size::table {}] sg13_hv_nmos tt 3] i0]
    list [near [dict get $sized w] [expr {125e-9 * 3 / ($i0 * 0.06)}] 1e-12] [dict get $sized fingers] \
        [near [dict get $sized ic] 0.06 1e-12]
} -result {1 3 1}

test size-listed-corner {the corner picks its own I0 row} -body {
    set hot [size type sg13_hv_pmos id 500n ic 0.3 length 2 corner ss_hot_rcmax]
    set cold [size type sg13_hv_pmos id 500n ic 0.3 length 2 corner ff_cold_rcmin]
    expr {[dict get $hot w] < [dict get $cold w]}
} -result 1

test size-rounded-ic {with a finger width, the IC after rounding is that of the whole fingers} -body {
    set sized [size type sg13_hv_nmos id 125n ic 0.06 length 3 finger 5]
    set i0 [dict get $sized i0]
    list [dict get $sized fingers] [dict get $sized w] \
        [near [dict get $sized ic] [expr {125e-9 * 3 / ($i0 * 25.0)}] 1e-12]
} -result {5 25.0 1}

# Two candidate counts 2 and 3 turn at sqrt(6) = 2.449 fingers; 5 and 6 at sqrt(30) = 5.477
foreach {ratio expected} {2.44 2 2.46 3 5.47 5 5.49 6} {
    test size-fingers-$ratio "W of $ratio fingers rounds to $expected" -body {
        lindex [vouch::size::fingers [expr {$ratio * 5.0}] 5.0 10.0] 0
    } -result $expected
}

# Under one finger, the count of one lies nearer in log than no finger at all down to 0.707 fingers
test size-fingers-one {W of 0.72 fingers gets one} -body {
    vouch::size::fingers 3.6 5.0 10.0
} -result {1 5.0}

test size-fingers-under-one {W of 0.70 fingers has no count near enough} -body {
    vouch::size::fingers 3.5 5.0 10.0
} -returnCodes error -result {W = 3.5 um is under one finger of 5 um; take a narrower finger}

test size-fingers-ulp {a W a few ulp over 10 um takes two fingers, not one a few ulp too wide} -body {
    list [vouch::size::fingers 10.000000000005 {} 10.0] [lindex [vouch::size::fingers 20.000000000005 {} 10.0] 0]
} -result {{2 5.0000000000025} 3}

test size-fingers-free {without a finger width, the fewest equal fingers of at most 10 um} -body {
    list [vouch::size::fingers 26.0 {} 10.0] [vouch::size::fingers 10.0 {} 10.0]
} -result {{3 8.666666666666666} {1 10.0}}

test size-finger-too-wide {a finger wider than 10 um is out of model range} -body {
    size type sg13_hv_nmos id 125n ic 0.06 length 3 finger 10.01
} -returnCodes error -match glob -result {out of model range: sg13_hv_nmos W per finger = 10.01 um*}

test size-finger-too-narrow {a finger under 0.3 um is out of model range} -body {
    size type sg13_hv_nmos id 125n ic 0.06 length 3 finger 0.29
} -returnCodes error -match glob -result {out of model range: sg13_hv_nmos W per finger = 0.29 um*}

test size-width-too-small {a W under 0.3 um without a finger width is out of model range, never clamped} -body {
    size type sg13_hv_nmos id 1p ic 10 length 1
} -returnCodes error -match glob -result {out of model range: *W per finger*}

# The reference thesis's rule with an I0 that falls with L

proc falling_i0 {length} {
    expr {280e-9 * $length ** -0.1}
}

test thesis-rule-settles {a W under the minimum stretches L until W equals the minimum at that L's own I0} -body {
    lassign [vouch::size::thesis_rule 10e-9 1.0 0.45 10.0 0.3 falling_i0] width length
    list $width [near [expr {10e-9 * $length / ([falling_i0 $length] * 1.0)}] 0.3 1e-8] [expr {$length > 0.45}]
} -result {0.3 1 1}

test thesis-rule-wide {a W above the minimum keeps the minimum L} -body {
    lindex [vouch::size::thesis_rule 1e-6 0.1 0.45 10.0 0.3 falling_i0] 1
} -result 0.45

test thesis-rule-too-long {a role that needs L over 10 um is out of model range} -body {
    vouch::size::thesis_rule 1e-9 100.0 0.45 10.0 0.3 falling_i0
} -returnCodes error -match glob -result {out of model range: W = * um at L = 10.0 um, under the minimum of 0.3 um}

# The first stretch takes I0 at 0.45 um and overshoots 9 um by I0(0.45)/I0(9), about 1.35 times
test thesis-rule-overshoot {a role that settles at 9 um is found although its first stretch passes 10 um} -body {
    set id [expr {0.3 * 1.0 * [falling_i0 9.0] / 9.0}]
    lassign [vouch::size::thesis_rule $id 1.0 0.45 10.0 0.3 falling_i0] width length
    list $width [near $length 9.0 1e-6]
} -result {0.3 1}

test thesis-rule-at-end {a role that settles at exactly 10 um is inside the range} -body {
    set id [expr {0.3 * 1.0 * [falling_i0 10.0] / 10.0}]
    lassign [vouch::size::thesis_rule $id 1.0 0.45 10.0 0.3 falling_i0] width length
    list $width [near $length 10.0 1e-9]
} -result {0.3 1}

test thesis-rule-just-past {a role that would settle at 10.01 um is out of model range} -body {
    set id [expr {0.3 * 1.0 * [falling_i0 10.01] / 10.01}]
    vouch::size::thesis_rule $id 1.0 0.45 10.0 0.3 falling_i0
} -returnCodes error -match glob -result {out of model range: *}

# The thesis rule on the committed table, which starts at each type's minimum length

test size-thesis-minimum {a role wide enough at the minimum L keeps it and takes that row's I0} -body {
    set sized [size type sg13_hv_pmos id 1u ic 1 length thesis]
    set i0 [dict get [vouch::i0::at [vouch::size::table {}] sg13_hv_pmos tt 0.4 1] i0]
    list [dict get $sized l] [near [dict get $sized w] [expr {1e-6 * 0.4 / $i0}] 1e-12]
} -result {0.4 1}

# 10 nA at IC = 1 needs W/L = 0.024 at 0.45 um, so W would be 0.011 um
test size-thesis-settles {a role whose W falls under the minimum raises L until W is 0.3 um at that L's own I0} -body {
    set sized [size type sg13_hv_nmos id 10n ic 1 length thesis]
    set length [dict get $sized l]
    set i0 [dict get [vouch::i0::at [vouch::size::table {}] sg13_hv_nmos tt $length] i0]
    list [dict get $sized w] [expr {$length > 5 && $length < 10}] \
        [near [expr {10e-9 * $length / ($i0 * 0.3)}] 1.0 1e-8] [near [dict get $sized ic] 1.0 1e-8]
} -result {0.3 1 1 1}

test size-thesis-out-of-range {a role that would need L over 10 um fails with out of model range} -body {
    size type sg13_hv_nmos id 1n ic 1 length thesis
} -returnCodes error -match glob -result {out of model range: W = * um at L = 10.0 um, under the minimum of 0.3 um}

# Missing and garbled role fields

foreach {name role message} {
    no-type {id 125n ic 0.1 length 3} {the role has no type}
    no-id {type sg13_hv_nmos ic 0.1 length 3} {the role has no id}
    no-ic {type sg13_hv_nmos id 125n length 3} {the role has no ic}
    no-length {type sg13_hv_nmos id 125n ic 0.1} {the role has no length}
    bad-type {type nmos id 125n ic 0.1 length 3} {unknown device type 'nmos'*}
    bad-id {type sg13_hv_nmos id 125x ic 0.1 length 3} {role id: '125x' is not a number}
    negative-id {type sg13_hv_nmos id -125n ic 0.1 length 3} {role id: '-125n' must be greater than zero}
    zero-ic {type sg13_hv_nmos id 125n ic 0 length 3} {role ic: '0' must be greater than zero}
    nan-ic {type sg13_hv_nmos id 125n ic NaN length 3} {role ic: 'NaN' is not a number}
    unlisted-length {type sg13_hv_nmos id 125n ic 0.1 length 4} {role length 4.0 um is not a listed length*}
    garbled-length {type sg13_hv_nmos id 125n ic 0.1 length 3um} {role length: '3um' is not a number}
    bad-finger {type sg13_hv_nmos id 125n ic 0.1 length 3 finger wide} {role finger: 'wide' is not a number}
    unknown-field {type sg13_hv_nmos id 125n ic 0.1 length 3 width 5} {the role: unknown key 'width'*}
    odd-dict {type sg13_hv_nmos id 125n ic} {the role must be a dict*}
    bad-corner {type sg13_hv_nmos id 125n ic 0.1 length 3 corner hot} {the I0 table has no row for sg13_hv_nmos at corner hot}
} {
    test role-$name "a role with $name fails" -body {
        vouch::size::role $role
    } -returnCodes error -match glob -result $message
}

test size-listed-row-missing {a listed length needs its own row, never an interpolation} -body {
    vouch::size::role {type sg13_hv_nmos id 125n ic 0.1 length 3} tests/cases/i0_no_three.tsv
} -returnCodes error -result {the I0 table has no row for sg13_hv_nmos at corner tt and L = 3 um}

test size-octal {a current of 010u is ten microamperes, not octal eight} -body {
    dict get [size type sg13_hv_nmos id 010u ic 1 length 3] id
} -result 1e-5

test size-wmin-listed {wmin with a listed length fails, since only the thesis rule reads it} -body {
    size type sg13_hv_nmos id 125n ic 0.1 length 3 wmin 50
} -returnCodes error -result {role wmin applies to the thesis length rule only}

foreach {name text message} {
    overflow 1e308k {role id: '1e308k' is not a number}
    underflow 1e-320 {role id: '1e-320' is not a number}
    tiny-suffix 1e-300f {role id: '1e-300f' is not a number}
} {
    test size-id-$name "a current of $text fails" -body {
        size type sg13_hv_nmos id $text ic 0.1 length 3
    } -returnCodes error -result $message
}

test size-missing-table {a missing I0 table fails} -body {
    vouch::size::role {type sg13_hv_nmos id 125n ic 0.1 length 3} tests/cases/no_such.tsv
} -returnCodes error -result {I0 table tests/cases/no_such.tsv not found}

test size-command {vouch size prints W, L, fingers and the IC after rounding} -body {
    exec tclsh bin/vouch size -type sg13_hv_nmos -id 125n -ic 0.06 -length 3 -finger 5
} -match glob -result {*W = 25.000 um  L = 3.000 um  fingers = 5 x 5.000 um*IC = 0.06252 after rounding*}

test size-command-error {vouch size fails with the reason} -body {
    list [catch {exec tclsh bin/vouch size -type sg13_hv_nmos -id 125n -ic 0.06 -length 3 -finger 12 2>@1} text] \
        [string match {*out of model range*} $text]
} -result {1 1}

test size-command-twice {an option given twice fails} -body {
    list [catch {exec tclsh bin/vouch size -type sg13_hv_nmos -id 10u -ic 1 -length 3 -id 1u 2>@1} text] \
        [string match {*option -id is given twice*} $text]
} -result {1 1}

test size-command-empty-table {an empty -table fails instead of taking the default} -body {
    list [catch {exec tclsh bin/vouch size -type sg13_hv_nmos -id 10u -ic 1 -length 3 -table {} 2>@1} text] \
        [string match {*-table needs a file*} $text]
} -result {1 1}

# The grid

test grid-decades {0.003 to 300 gives 11 values, two a decade} -body {
    set values [vouch::grid::expo 0.003 300]
    set steps [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {abs($high / $low - sqrt(10.0)) < 1e-12}
    }]
    list [llength $values] [lindex $values 0] [near [lindex $values end] 300 1e-12] [lsort -unique $steps]
} -result {11 0.003 1 1}

test grid-most {a range of 99.5 decades gives exactly the 200 points allowed, and one more step fails} -body {
    list [llength [vouch::grid::expo 1e-50 3.1623e49]] [catch {vouch::grid::expo 1e-50 1e50}]
} -result {200 1}

test grid-octal {a start of 010 is ten} -body {
    lindex [vouch::grid::expo 010 100] 0
} -result 10.0

test grid-one {a start equal to the stop gives one value} -body {
    vouch::grid::expo 0.3 0.3
} -result 0.3

test grid-under-step {a stop just under the next point leaves it out} -body {
    llength [vouch::grid::expo 1 3.16]
} -result 1

test grid-at-step {a stop at the next point keeps it} -body {
    llength [vouch::grid::expo 1 3.1623]
} -result 2

foreach {name start stop message} {
    reversed 10 1 {grid stop 1 lies below the start 10}
    zero 0 1 {grid start 0 must be greater than zero}
    negative -1 1 {grid start -1 must be greater than zero}
    text a 1 {grid start: 'a' is not a number}
    stop-text 1 ten {grid stop: 'ten' is not a number}
    too-long 1e-299 1e299 {grid from 1e-299 to 1e299 has 1197 points, more than 200}
    overflow 1 1e308k {grid stop: '1e308k' is not a number}
} {
    test grid-$name "a $name range fails" -body {
        vouch::grid::expo $start $stop
    } -returnCodes error -result $message
}

# The thesis rule's starting length

test size-lmin-start {the thesis rule starts at lmin and stretches L from there} -body {
    set sized [vouch::size::role {type sg13_hv_nmos id 1u ic 30 length thesis lmin 1}]
    list [format %.3f [dict get $sized w]] [expr {[dict get $sized l] > 1 && [dict get $sized l] < 3}] [near [dict get $sized ic] 30 1e-6]
} -result {0.300 1 1}

test size-lmin-wide {a wide device keeps lmin} -body {
    expr {[dict get [vouch::size::role {type sg13_hv_nmos id 1u ic 1 length thesis lmin 2}] l] == 2}
} -result 1

test size-lmin-listed {lmin with a listed length fails} -body {
    vouch::size::role {type sg13_hv_nmos id 1u ic 1 length 2 lmin 1}
} -returnCodes error -result {role lmin applies to the thesis length rule only}

test size-lmin-short {an lmin just under the model's minimum fails} -body {
    vouch::size::role {type sg13_hv_nmos id 1u ic 1 length thesis lmin 0.449}
} -returnCodes error -result {out of model range: role lmin 0.449 um lies outside 0.45 to 10.0 um}

test size-lmin-long {an lmin just over the model's maximum fails} -body {
    vouch::size::role {type sg13_hv_pmos id 1u ic 1 length thesis lmin 10.01}
} -returnCodes error -result {out of model range: role lmin 10.01 um lies outside 0.4 to 10.0 um}

# Finger counts rounded to a pattern's multiple

test size-multiple-role {a role with a multiple gets a finger count of that multiple} -body {
    dict get [size type sg13_hv_nmos id 300n ic 0.02 length 3 finger 5 multiple 6] fingers
} -result 36

foreach {name settings message} {
    no-finger {multiple 6} {role multiple needs a finger width}
    fraction {finger 5 multiple 1.5} {role multiple must be a whole number of at least 1, not '1.5'}
    zero {finger 5 multiple 0} {role multiple must be a whole number of at least 1, not '0'}
} {
    test size-multiple-$name "a multiple with $name fails" -body {
        list [catch {size type sg13_hv_nmos id 300n ic 0.02 length 3 {*}$settings} found] $found
    } -result [list 1 $message]
}
