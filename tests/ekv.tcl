# Transfer curves drawn from the EKV interpolation, gm n UT/ID = 2/(1 + sqrt(1 + 4 IC))

# VGS from 0 to STOP in STEP; returns {vgs ids gm}. A leakage current adds to ID and not to gm.
proc ekv_curve {n i0 width length vt ut {leak 0.0} {stop 1.5} {step 1e-3}} {
    set vgs {}
    set ids {}
    set gm {}
    set points [expr {round($stop / $step)}]
    for {set index 0} {$index <= $points} {incr index} {
        set voltage [expr {$index * $step}]
        set v [expr {($voltage - $vt) / ($n * $ut)}]

        # q = sqrt(1 + 4 IC) - 1 solves q - 1 + ln q = v; Newton on ln q
        set u [expr {$v > 1 ? log($v) : $v + 1.0}]
        for {set step_count 0} {$step_count < 60} {incr step_count} {
            set u [expr {$u - (exp($u) + $u - 1.0 - $v) / (exp($u) + 1.0)}]
        }
        set q [expr {exp($u)}]
        set ic [expr {(($q + 1.0) ** 2 - 1.0) / 4.0}]
        lappend vgs $voltage
        lappend ids [expr {$ic * $i0 * $width / $length + $leak}]
        lappend gm [expr {$i0 * $width / $length * $q / (2.0 * $n * $ut)}]
    }
    list $vgs $ids $gm
}
