# The sweep engine: one ngspice process a point, failures logged and never ranked

namespace eval vouch::sweep {
    variable keys {template roles id vbdiff corner load rank}
    variable required {template roles id vbdiff corner}
    variable role_keys {type ic length finger wmin lmin}
    variable rank_keys {by top wmax wmin lmax lmin gain_min}
    variable top 20

    variable vdd 3.3
    variable coarse_step 0.01
    variable halvings 48
    variable resolution 1e-9
    variable bias_window 0.1
    variable hand_tolerance 0.1
    variable ac_sweep {dec 20 1m 10g}

    # Operating-point values of each role, currents and capacitances summed over its fingers
    variable op_values {ids vgs vds vsb vth vdss gm gds gmb cdd cjd cgdol}

    # Rank keys and the results column each one reads
    variable rank_columns {gain gain gbw gbw_hz gbw_per_id gbw_per_ua}

    # ngspice lines that mean the point did not converge
    variable convergence {iteration limit|timestep too small|singular matrix|simulation\(s\) aborted|gmin step|source step|no convergence|did not converge}
}

foreach template [glob -directory [file join $vouch::home templates] *.tcl] {
    source $template
}

# A sweep file's text less its comment lines
proc vouch::sweep::read_text {path} {
    if {![file readable $path]} {
        error "sweep file $path not found"
    }
    set lines [split [vouch::spice::read_text $path] \n]
    join [lmap line $lines {
        expr {[string match #* [string trimleft $line]] ? {} : $line}
    }] \n
}

# A sweep file is a Tcl dict; lines starting with # are comments.
proc vouch::sweep::load {path {limits {}}} {
    set text [read_text $path]
    if {[catch {check $text $limits} sweep]} {
        error "$path: $sweep"
    }
    dict set sweep name [file rootname [file tail $path]]
    return $sweep
}

proc vouch::sweep::check {text limits} {
    variable keys
    variable required
    vouch::check_dict $text $keys $required "the sweep"

    set name [dict get $text template]
    set template [template $name]
    set sweep [dict create template $name]
    dict set sweep roles [check_roles [dict get $text roles] [set ${template}::roles]]
    dict set sweep id [range [dict get $text id] id]
    dict set sweep vbdiff [range [dict get $text vbdiff] vbdiff 1]

    set corner [dict get $text corner]
    if {[llength $corner] != 1} {
        error "corner must be one locked corner's name"
    }
    dict set sweep corner [lindex [vouch::corners::pick [vouch::corners::read $limits] $corner] 0]

    set load 0.0
    if {[dict exists $text load] && [dict get $text load] ni {none 0}} {
        set load [vouch::units::positive [dict get $text load] load]
    }
    dict set sweep load $load

    set rank {}
    if {[dict exists $text rank]} {
        set rank [dict get $text rank]
    }
    dict set sweep rank [check_rank $rank [set ${template}::figures]]
    return $sweep
}

# The namespace of a template in vouch/templates
proc vouch::sweep::template {name} {
    set space ::vouch::templates::$name
    if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![info exists ${space}::roles]} {
        set known [lmap path [glob -nocomplain -directory [file join $vouch::home templates] *.tcl] {
            set known_name [file rootname [file tail $path]]
            if {![info exists ::vouch::templates::${known_name}::roles]} continue
            set known_name
        }]
        error "unknown template '$name' (known: [join [lsort $known] {, }])"
    }
    return $space
}

proc vouch::sweep::check_roles {roles wanted} {
    variable role_keys
    if {[catch {dict size $roles}]} {
        error "roles must be a dict of role names"
    }
    if {[lsort [dict keys $roles]] ne [lsort [dict keys $wanted]]} {
        error "roles are [join [dict keys $roles] {, }], the template has [join [dict keys $wanted] {, }]"
    }
    set result {}
    dict for {role type} $wanted {
        set spec [dict get $roles $role]
        vouch::check_dict $spec $role_keys {type ic length} "role $role"
        if {[dict get $spec type] ne $type} {
            error "role $role is $type in this template, not [dict get $spec type]"
        }
        set checked [dict create type $type ic [range [dict get $spec ic] "role $role ic"] \
            length [dict get $spec length]]
        foreach key {finger wmin lmin} {
            dict set checked $key [expr {[dict exists $spec $key] ? [dict get $spec $key] : {}}]
        }
        dict set result $role $checked
    }
    return $result
}

# One value, or {start stop} at two points per decade
proc vouch::sweep::range {value what {zero 0}} {
    if {[catch {llength $value} count] || $count < 1 || $count > 2} {
        error "$what must be one value or {start stop}"
    }
    set numbers [lmap item $value {vouch::units::number $item $what}]
    foreach number $numbers item $value {
        if {$number < 0} {
            error "$what: negative value '$item'"
        }
    }
    if {$count == 1} {
        if {[lindex $numbers 0] == 0 && !$zero} {
            error "$what must be greater than zero"
        }
        return $numbers
    }
    if {[lindex $numbers 0] == 0} {
        error "$what: a range at two points per decade cannot start at zero"
    }
    vouch::grid::expo {*}$numbers
}

proc vouch::sweep::check_rank {rank figures} {
    variable rank_keys
    variable top
    vouch::check_dict $rank $rank_keys {} rank
    set result [dict create by gain top $top]
    dict for {key value} $rank {
        switch $key {
            by {
                if {$value ni $figures} {
                    error "rank by '$value': this template gives [join $figures {, }]"
                }
            }
            top {
                if {![string is integer -strict $value] || $value < 1} {
                    error "rank top must be a whole number of at least 1, not '$value'"
                }
            }
            default {
                set value [vouch::units::positive $value "rank $key"]
            }
        }
        dict set result $key $value
    }
    return $result
}

# Every combination of the roles' IC, the last role varying fastest
proc vouch::sweep::combinations {roles} {
    set combinations {{}}
    dict for {role spec} $roles {
        set next {}
        foreach combination $combinations {
            foreach ic [dict get $spec ic] {
                lappend next [dict merge $combination [list $role $ic]]
            }
        }
        set combinations $next
    }
    return $combinations
}

# Every point in grid order: VBDIFF outermost, then ID, then each role's IC
proc vouch::sweep::points {sweep} {
    set combinations [combinations [dict get $sweep roles]]
    set points {}
    foreach vbdiff [dict get $sweep vbdiff] {
        foreach id [dict get $sweep id] {
            foreach combination $combinations {
                lappend points [dict create index [llength $points] vbdiff $vbdiff id $id ic $combination]
            }
        }
    }
    return $points
}

proc vouch::sweep::size_point {sweep point table} {
    set sized {}
    dict for {role spec} [dict get $sweep roles] {
        set request [dict create type [dict get $spec type] id [dict get $point id] \
            ic [dict get $point ic $role] length [dict get $spec length] \
            corner [dict get $sweep corner name]]
        foreach key {finger wmin lmin} {
            if {[dict get $spec $key] ne {}} {
                dict set request $key [dict get $spec $key]
            }
        }
        dict set sized $role [vouch::size::role $request $table]
    }
    return $sized
}

# A role as whole fingers, one instance each (ROLE_1, ROLE_2, ...), or for the
# simulation as one instance of the finger with the kit device's own m, which the
# model computes as that many fingers in parallel at a fraction of the time.
proc vouch::sweep::role_lines {form role sized drain gate source bulk} {
    set finger [format "%s %s %s %s %s w=%.6gu l=%.6gu ng=1" $drain $gate $source $bulk \
        [dict get $sized type] [dict get $sized finger] [dict get $sized l]]
    set count [dict get $sized fingers]
    switch $form {
        fingers {
            set lines {}
            for {set number 1} {$number <= $count} {incr number} {
                lappend lines "X${role}_$number $finger"
            }
            return $lines
        }
        device {
            return [list "X$role $finger m=$count"]
        }
        default {
            error "unknown form '$form' of a role (fingers or device)"
        }
    }
}

# An op value of a role; in the fingers form, that of its first finger
proc vouch::sweep::vector {form role type value} {
    set instance [expr {$form eq "fingers" ? "x${role}_1" : "x$role"}]
    return "@n.xstage.$instance.n$type\[$value\]"
}

# The corner, the stage and its bench, without a title or a control section
proc vouch::sweep::circuit {sweep point sized form} {
    variable vdd
    set name [dict get $sweep template]
    set template [template $name]
    set lines [vouch::spice::corner_lines [dict get $sweep corner]]
    lappend lines {.option itl1=200 itl2=100 itl4=10}
    lappend lines {*}[${template}::subckt $name $sized $form]
    lappend lines {*}[${template}::bench $name $vdd [dict get $point vbdiff] [dict get $point id] [dict get $sweep load]]
}

proc vouch::sweep::deck {sweep point sized {form device}} {
    variable vdd
    variable coarse_step
    variable halvings
    variable resolution
    variable op_values
    variable ac_sweep
    set template [template [dict get $sweep template]]
    set lines [list "* [dict get $sweep template], point [dict get $point index]" {*}[circuit $sweep $point $sized $form]]

    # The values the search updates live in the const plot, made before any analysis,
    # and each op's plot is destroyed after it is read.
    set top [expr {$vdd - [dict get $point vbdiff]}]
    lappend lines .control "set numdgt=12" "let half = [expr {$vdd / 2.0}]" \
        "let found = -1" "let k = 0" "let lo = 0" "let hi = 0" "let side = 0" \
        "let vbias = 0" "let vout = 0" "let halvings = 0" \
        "dc VB 0 $top $coarse_step" "let vo = v(out)" "let sweep = [set ${template}::bias]" \
        "while k < length(vo) - 1" \
        "  if (vo\[k\] - half) * (vo\[k+1\] - half) <= 0" "    let found = k" "    break" "  end" \
        "  let k = k + 1" "end" \
        "if found < 0" "  print found" "else" \
        "  let lo = sweep\[found\]" "  let hi = sweep\[found+1\]" "  let side = vo\[found\] - half" \
        "  destroy" \
        "  while halvings < $halvings" "    if hi - lo < $resolution" "      break" "    end" \
        "    let vbias = (lo + hi) / 2" "    alter VB dc = vbias" "    op" \
        "    if (v(out) - half) * side > 0" "      let lo = vbias" "    else" "      let hi = vbias" "    end" \
        "    let halvings = halvings + 1" "    destroy" "  end" \
        "  let vbias = (lo + hi) / 2" "  alter VB dc = vbias" "  op" "  let vout = v(out)" \
        "  print found vbias vout halvings"
    set names {}
    dict for {role type} [set ${template}::roles] {
        foreach value $op_values {
            lappend lines "  let ${role}_$value = [vector $form $role [dict get $sized $role type] $value]"
            lappend names ${role}_$value
        }
    }
    while {[llength $names]} {
        lappend lines "  print [lrange $names 0 5]"
        set names [lrange $names 6 end]
    }
    lappend lines "  ac $ac_sweep" "  let gain_mag = mag(v(out))" "  set wr_singlescale" "  set wr_vecnames" \
        "  wrdata ac.dat gain_mag" end .endc .end
    return [join $lines \n]\n
}

# The reference thesis's equation 2.11
proc vouch::sweep::equation_2_11 {gm1 gds1 gm2 gs2 gds2 gl} {
    expr {-$gm1 * ($gm2 + $gs2 + $gds2) / ($gds1 * $gds2 + $gl * ($gds1 + $gm2 + $gs2 + $gds2))}
}

# DC gain and -3 dB bandwidth from an ac magnitude curve; the crossing is
# interpolated in log frequency and log magnitude.
proc vouch::sweep::bandwidth {frequencies magnitudes} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $magnitudes]} {
        error "the ac curve has [llength $frequencies] frequencies and [llength $magnitudes] magnitudes"
    }
    foreach value [list {*}$frequencies {*}$magnitudes] {
        if {$value <= 0} {
            error "the ac curve holds a value '$value' that is not above zero"
        }
    }
    set gain [expr {double([lindex $magnitudes 0])}]
    set target [expr {$gain / sqrt(2.0)}]
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        set high [lindex $magnitudes $k]
        if {$high > $target} {
            continue
        }
        set low [expr {double([lindex $magnitudes $k-1])}]
        set f0 [expr {double([lindex $frequencies $k-1])}]
        set f1 [lindex $frequencies $k]
        set share [expr {log($low / $target) / log($low / $high)}]
        return [list $gain [expr {$f0 * ($f1 / $f0) ** $share}]]
    }
    error "no -3 dB point up to [lindex $frequencies end] Hz"
}

proc vouch::sweep::classify {message} {
    variable convergence
    foreach {pattern reason} [list {^no bracket:} {no bracket} {^bias off:} {bias off} \
        {out of model range} {out of model range} \
        $convergence {no convergence} \
        {unreadable value|no value printed|printed twice|no data|line [0-9]+|header|column|not a number} {unreadable output} \
        {no -3 dB point} {no bandwidth}] {
        if {[regexp -nocase $pattern $message]} {
            return $reason
        }
    }
    return {ngspice error}
}

# The record of a point that ngspice ran: TEXT is its log, AC its ac data file
proc vouch::sweep::measure {sweep point sized deck_path text ac} {
    variable vdd
    variable bias_window
    variable op_values
    set template [template [dict get $sweep template]]
    set first [vouch::spice::figures $deck_path $text found]
    if {[dict get $first found] < 0} {
        error "no bracket: VOUT does not cross [expr {$vdd / 2.0}] V for VBIAS from 0 to [expr {$vdd - [dict get $point vbdiff]}] V"
    }
    set expect {vbias vout halvings}
    dict for {role type} [set ${template}::roles] {
        foreach value $op_values {
            lappend expect ${role}_$value
        }
    }
    set figures [vouch::spice::figures $deck_path $text $expect]
    set vout [dict get $figures vout]
    if {abs($vout - $vdd / 2.0) > $bias_window} {
        error [format "bias off: VOUT = %.4f V, more than %g V from %g V" $vout $bias_window [expr {$vdd / 2.0}]]
    }

    set op {}
    dict for {role type} [set ${template}::roles] {
        foreach value $op_values {
            dict set op $role $value [dict get $figures ${role}_$value]
        }
        dict set op $role margin [expr {[dict get $op $role vds] - [dict get $op $role vdss]}]
    }

    set curve [vouch::spice::read_columns $ac frequency gain_mag]
    lassign [bandwidth [dict get $curve sweep] [dict get $curve gain_mag]] gain bw
    set hand [${template}::hand $op [dict get $sweep load]]
    set gbw [expr {$gain * $bw}]
    dict create index [dict get $point index] point $point sized $sized \
        vbias [dict get $figures vbias] vout $vout halvings [dict get $figures halvings] \
        gain $gain bw_hz $bw gbw_hz $gbw gbw_per_ua [expr {$gbw / ([dict get $point id] * 1e6)}] \
        hand_gain [dict get $hand hand_gain] hand_bw_hz [dict get $hand hand_bw] \
        hand_ratio [expr {[dict get $hand hand_gain] / $gain}] op $op
}

# Runs every point on WORKERS ngspice processes at once and returns one outcome a
# point in grid order: {ok RECORD} or {failed REASON DETAIL}
proc vouch::sweep::run {sweep folder workers {table {}}} {
    variable state
    set points [points $sweep]
    set state [dict create queue {} outcomes {} running 0 done 0 total [llength $points] \
        failed 0 reported 0 shown -1 name [dict get $sweep name]]
    foreach point $points {
        if {[catch {size_point $sweep $point $table} sized]} {
            settle [dict get $point index] [list failed [classify $sized] $sized]
            continue
        }
        dict lappend state queue [list $point $sized]
    }
    set free {}
    for {set worker 1} {$worker <= $workers} {incr worker} {
        lappend free [file join $folder work w$worker]
    }
    dict set state free $free
    dict set state sweep $sweep
    next_points
    while {[dict get $state running] > 0} {
        vwait vouch::sweep::state
        next_points
    }
    progress 1
    set outcomes [dict get $state outcomes]
    lmap point $points {dict get $outcomes [dict get $point index]}
}

proc vouch::sweep::next_points {} {
    variable state
    while {[llength [dict get $state queue]] && [llength [dict get $state free]]} {
        set free [dict get $state free]
        set worker [lindex $free 0]
        dict set state free [lrange $free 1 end]
        lassign [lindex [dict get $state queue] 0] point sized
        dict set state queue [lrange [dict get $state queue] 1 end]
        dict incr state running
        set sweep [dict get $state sweep]
        if {[catch {
            vouch::spice::launch $worker point [deck $sweep $point $sized] \
                [list vouch::sweep::landed $worker $point $sized]
        } message]} {
            dict incr state running -1
            dict lappend state free $worker
            settle [dict get $point index] [list failed [classify $message] $message]
        }
    }
}

proc vouch::sweep::landed {worker point sized code result} {
    variable state
    set deck_path [file join $worker point.sp]
    if {$code} {
        set outcome [list failed [classify $result] $result]
    } elseif {[catch {measure [dict get $state sweep] $point $sized $deck_path $result \
            [file join $worker ac.dat]} record]} {
        set outcome [list failed [classify $record] $record]
    } else {
        set outcome [list ok $record]
    }
    dict incr state running -1
    dict lappend state free $worker
    settle [dict get $point index] $outcome
}

proc vouch::sweep::settle {index outcome} {
    variable state
    dict set state outcomes $index $outcome
    dict incr state done
    if {[lindex $outcome 0] ne "ok"} {
        dict incr state failed
    }
    progress 0
}

# A line on stderr at every tenth of the points and at the end
proc vouch::sweep::progress {last} {
    variable state
    set done [dict get $state done]
    set total [dict get $state total]
    set step [expr {max(1, $total / 10)}]
    if {($last && $done != [dict get $state shown]) || $done / $step > [dict get $state reported]} {
        dict set state reported [expr {$done / $step}]
        dict set state shown $done
        puts stderr [format "sweep %s: %d of %d points, %d failed" [dict get $state name] $done $total \
            [dict get $state failed]]
    }
}

# The ranked records: filters on every role's W and L and on the gain, then the
# greatest figure first; equal figures keep grid order.
proc vouch::sweep::rank {records rank} {
    variable rank_columns
    set column [dict get $rank_columns [dict get $rank by]]
    set kept {}
    foreach record $records {
        if {![keep $record $rank]} {
            continue
        }
        lappend kept [list [dict get $record $column] $record]
    }
    set sorted [lsort -real -decreasing -index 0 [lsort -integer -index {1 1} $kept]]
    lmap pair [lrange $sorted 0 [expr {[dict get $rank top] - 1}]] {lindex $pair 1}
}

proc vouch::sweep::keep {record rank} {
    if {[dict exists $rank gain_min] && [dict get $record gain] < [dict get $rank gain_min]} {
        return 0
    }
    dict for {role sized} [dict get $record sized] {
        set w [dict get $sized w]
        set l [dict get $sized l]
        if {([dict exists $rank wmax] && $w > [dict get $rank wmax]) ||
            ([dict exists $rank wmin] && $w < [dict get $rank wmin]) ||
            ([dict exists $rank lmax] && $l > [dict get $rank lmax]) ||
            ([dict exists $rank lmin] && $l < [dict get $rank lmin])} {
            return 0
        }
    }
    return 1
}

proc vouch::sweep::hand_check {record} {
    variable hand_tolerance
    expr {abs([dict get $record hand_ratio] - 1.0) <= $hand_tolerance}
}

proc vouch::sweep::columns {sweep} {
    variable op_values
    set columns {point vbdiff id}
    set roles [dict keys [dict get $sweep roles]]
    foreach role $roles {
        lappend columns ic_$role
    }
    foreach role $roles {
        lappend columns w_$role l_$role fingers_$role finger_$role ic_rounded_$role
    }
    lappend columns vbias vout halvings gain bw_hz gbw_hz gbw_per_ua hand_gain hand_bw_hz
    foreach role $roles {
        foreach value [list {*}$op_values margin] {
            lappend columns ${value}_$role
        }
    }
    return $columns
}

proc vouch::sweep::format_record {sweep record} {
    variable op_values
    set point [dict get $record point]
    set roles [dict keys [dict get $sweep roles]]
    set fields [list [dict get $point index] [format %g [dict get $point vbdiff]] [format %g [dict get $point id]]]
    foreach role $roles {
        lappend fields [format %g [dict get $point ic $role]]
    }
    foreach role $roles {
        set sized [dict get $record sized $role]
        lappend fields [format %.6g [dict get $sized w]] [format %.6g [dict get $sized l]] \
            [dict get $sized fingers] [format %.6g [dict get $sized finger]] [format %.6g [dict get $sized ic]]
    }
    lappend fields [format %.10g [dict get $record vbias]] [format %.6g [dict get $record vout]] \
        [format %.0f [dict get $record halvings]]
    foreach key {gain bw_hz gbw_hz gbw_per_ua hand_gain hand_bw_hz} {
        lappend fields [format %.6g [dict get $record $key]]
    }
    foreach role $roles {
        foreach value [list {*}$op_values margin] {
            lappend fields [format %.6g [dict get $record op $role $value]]
        }
    }
    join $fields \t
}

proc vouch::sweep::failed_line {point reason detail} {
    set inputs [list point [dict get $point index] vbdiff [format %g [dict get $point vbdiff]] \
        id [format %g [dict get $point id]]]
    dict for {role ic} [dict get $point ic] {
        lappend inputs ic_$role [format %g $ic]
    }
    set detail [string map {\n { }} $detail]
    if {[string match "$reason: *" $detail]} {
        set detail [string range $detail [string length "$reason: "] end]
    }
    return "$inputs: $reason: $detail"
}

# Writes the results table, the failed log, the ranked table and the sized netlist
# of the first ranked point; returns the ranked records and the hand-check misses.
proc vouch::sweep::write {sweep folder points outcomes} {
    file mkdir $folder
    set records {}
    set results [list [join [columns $sweep] \t]]
    set failed {}
    foreach point $points outcome $outcomes {
        if {[lindex $outcome 0] eq "ok"} {
            set record [lindex $outcome 1]
            lappend records $record
            lappend results [format_record $sweep $record]
        } else {
            lassign $outcome status reason detail
            lappend failed [failed_line $point $reason $detail]
        }
    }
    write_lines [file join $folder results.tsv] $results
    write_lines [file join $folder failed.log] $failed

    set rank [dict get $sweep rank]
    set ranked [rank $records $rank]
    set filters [dict remove $rank by top]
    set lines [list "# [dict get $sweep name]: top [dict get $rank top] by [dict get $rank by] of [llength $records] points that ran[expr {[dict size $filters] ? ", filters $filters" : ""}]"]
    set header {rank point vbdiff id}
    set roles [dict keys [dict get $sweep roles]]
    foreach role $roles {
        lappend header ic_$role w_$role l_$role fingers_$role
    }
    lappend header gain bw_hz gbw_hz gbw_per_ua hand_gain hand_check
    lappend lines [join $header \t]
    set misses {}
    set place 0
    foreach record $ranked {
        incr place
        set point [dict get $record point]
        set fields [list $place [dict get $record index] [format %g [dict get $point vbdiff]] [format %g [dict get $point id]]]
        foreach role $roles {
            set sized [dict get $record sized $role]
            lappend fields [format %g [dict get $point ic $role]] [format %.4g [dict get $sized w]] \
                [format %.4g [dict get $sized l]] [dict get $sized fingers]
        }
        foreach key {gain bw_hz gbw_hz gbw_per_ua hand_gain} {
            lappend fields [format %.4g [dict get $record $key]]
        }
        if {[hand_check $record]} {
            lappend fields pass
        } else {
            lappend fields miss
            lappend misses [format "point %d: equation 2.11 gives %.4g, the ac gain is %.4g" \
                [dict get $record index] [dict get $record hand_gain] [dict get $record gain]]
        }
        lappend lines [join $fields \t]
    }
    write_lines [file join $folder ranked.txt] $lines

    set netlist [file join $folder sized.spice]
    file delete $netlist
    if {[llength $ranked]} {
        set best [lindex $ranked 0]
        set name [dict get $sweep template]
        set template [template $name]
        set lines [list "* [dict get $sweep name], point [dict get $best index]: the first ranked point, whole fingers" \
            "* vbdiff [format %g [dict get $best point vbdiff]] V, id [format %g [dict get $best point id]] A, vbias [format %.10g [dict get $best vbias]] V"]
        lappend lines {*}[${template}::subckt ${name}_[dict get $best index] [dict get $best sized]]
        write_lines $netlist $lines
    }
    list $ranked $misses
}

# The run record: what ran, how long it took and its failures by reason, as KEY<TAB>VALUE lines
proc vouch::sweep::write_run {folder record failures} {
    set lines [list "# Written by bin/vouch sweep: the run that made the files beside it"]
    dict for {key value} $record {
        lappend lines "$key\t$value"
    }
    dict for {reason number} $failures {
        lappend lines "failed:$reason\t$number"
    }
    write_lines [file join $folder run.txt] $lines
}

proc vouch::sweep::write_lines {path lines} {
    set channel [open $path w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# Failures counted by reason, in the order they first appear
proc vouch::sweep::reasons {outcomes} {
    set counts {}
    foreach outcome $outcomes {
        if {[lindex $outcome 0] ne "ok"} {
            dict incr counts [lindex $outcome 1]
        }
    }
    return $counts
}
