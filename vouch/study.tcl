# The cascode study: reads the runs of the full grid and the reference thesis's tables

namespace eval vouch::study {
    # Columns the study reads from a cascode sweep's results table
    variable columns {point vbdiff id ic_m1 ic_m2 w_m1 l_m1 fingers_m1 w_m2 l_m2 fingers_m2
        gain bw_hz gbw_hz gbw_per_ua}
    variable reasons {{out of model range} {no bracket} {bias off} {no convergence}
        {unreadable output} {no bandwidth} {ngspice error}}
    variable record_keys {sweep file points ran failed ranked seconds workers finished}

    # The reference thesis's grid, to which our values are matched by the nearest in log
    variable thesis_ic {0.003 0.01 0.03 0.1 0.3 1 3 10 30 100 300}
    variable thesis_id {0.1 0.3 1 3 10}
    variable thesis_columns {table vbdiff_v id_ua if1 if2 w1_um l1_um w2_um l2_um gain bw_hz gbw_hz gbw_per_ua}

    # Figures a table ranks by: the study's name, the results column, the thesis's column
    variable figures {
        gain {gain gain}
        gbw {gbw_hz gbw_hz}
        gbw_per_id {gbw_per_ua gbw_per_ua}
    }
}

# Lines of a text file without comments and blank lines, each with its line number
proc vouch::study::lines {path what} {
    if {![file readable $path]} {
        error "$what $path not found"
    }
    set result {}
    set number 0
    foreach line [split [vouch::spice::read_text $path] \n] {
        incr number
        if {[string trim $line] eq {} || [string match #* $line]} {
            continue
        }
        lappend result $number $line
    }
    return $result
}

# The rows of a tab-separated table whose header holds every one of COLUMNS: a line
# number and a dict of those columns' texts for each row
proc vouch::study::table {path what columns} {
    set rows {}
    set header {}
    foreach {number line} [lines $path $what] {
        set fields [split $line \t]
        if {$header eq {}} {
            foreach name $columns {
                if {$name ni $fields} {
                    error "$path:$number: the header has no column $name"
                }
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields where the header has [llength $header]"
        }
        set row [dict create]
        foreach name $header text $fields {
            if {$name in $columns} {
                dict set row $name $text
            }
        }
        lappend rows $number $row
    }
    if {$header eq {}} {
        error "$path has no header"
    }
    return $rows
}

# The results table of a sweep: one dict a row with the study's columns, as numbers
proc vouch::study::read_results {path} {
    variable columns
    set rows {}
    set seen {}
    foreach {number texts} [table $path "results table" $columns] {
        set row [dict create]
        dict for {name text} $texts {
            if {![vouch::units::all_plain [list $text]]} {
                error "$path:$number: $name '$text' is not a number"
            }
            dict set row $name [expr {double($text)}]
        }
        set point [dict get $row point]
        if {$point != int($point) || $point < 0} {
            error "$path:$number: point '$point' is not a whole number"
        }
        set point [expr {int($point)}]
        if {[dict exists $seen $point]} {
            error "$path:$number: point $point is listed twice"
        }
        dict set seen $point 1
        dict set row point $point
        lappend rows $row
    }
    return $rows
}

# The failed log of a sweep: one dict a line with point, the inputs, reason and detail
proc vouch::study::read_failed {path} {
    variable reasons
    set pattern {^point ([0-9]+) vbdiff (\S+) id (\S+) ic_m1 (\S+) ic_m2 (\S+): ([a-z0-9 ]+?): (.*)$}
    set rows {}
    set seen {}
    foreach {number line} [lines $path "failed log"] {
        if {![regexp $pattern $line -> point vbdiff id ic1 ic2 reason detail]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$reason ni $reasons} {
            error "$path:$number: unknown reason '$reason'"
        }
        scan $point %d point
        if {![vouch::units::all_plain [list $vbdiff $id $ic1 $ic2]]} {
            error "$path:$number: an input is not a number in '$line'"
        }
        if {[dict exists $seen $point]} {
            error "$path:$number: point $point is listed twice"
        }
        dict set seen $point 1
        lappend rows [dict create point $point vbdiff $vbdiff id $id ic_m1 $ic1 ic_m2 $ic2 \
            reason $reason detail $detail]
    }
    return $rows
}

# The run record that bin/vouch sweep writes: its keys, and the failures by reason
proc vouch::study::read_record {path} {
    variable record_keys
    variable reasons
    set record [dict create]
    set failures [dict create]
    foreach {number line} [lines $path "run record"] {
        if {![regexp {^([^\t]+)\t(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[regexp {^failed:(.+)$} $key -> reason]} {
            if {$reason ni $reasons || ![string is integer -strict $value]} {
                error "$path:$number: cannot read '$line'"
            }
            dict set failures $reason $value
        } elseif {$key in $record_keys} {
            dict set record $key $value
        } else {
            error "$path:$number: unknown key '$key'"
        }
    }
    foreach key $record_keys {
        if {![dict exists $record $key]} {
            error "$path has no $key"
        }
    }
    foreach key {points ran failed ranked workers} {
        if {![string is integer -strict [dict get $record $key]]} {
            error "$path: $key '[dict get $record $key]' is not a whole number"
        }
    }
    if {![vouch::units::all_plain [list [dict get $record seconds]]]} {
        error "$path: seconds '[dict get $record seconds]' is not a number"
    }
    dict set record failures $failures
    return $record
}

# One run folder of bin/vouch sweep. Every point of the grid must stand once, either in
# the results or in the failed log, and the counts must agree with the run record.
proc vouch::study::read_run {folder} {
    set results [read_results [file join $folder results.tsv]]
    set failed [read_failed [file join $folder failed.log]]
    set record [read_record [file join $folder run.txt]]
    set ran {}
    foreach row $results {
        dict set ran [dict get $row point] 1
    }
    set counts {}
    foreach row $failed {
        if {[dict exists $ran [dict get $row point]]} {
            error "$folder: point [dict get $row point] stands in the results and in the failed log"
        }
        dict incr counts [dict get $row reason]
    }
    set total [expr {[llength $results] + [llength $failed]}]
    if {$total != [dict get $record points] || [llength $results] != [dict get $record ran] ||
        [llength $failed] != [dict get $record failed]} {
        error "$folder: [llength $results] results and [llength $failed] failed points, where the run record has [dict get $record ran] and [dict get $record failed] of [dict get $record points]"
    }
    foreach point [concat [dict keys $ran] [lmap row $failed {dict get $row point}]] {
        if {$point >= $total} {
            error "$folder: point $point lies outside a grid of $total points"
        }
    }
    foreach reason [lsort -unique [concat [dict keys $counts] [dict keys [dict get $record failures]]]] {
        set logged [expr {[dict exists $counts $reason] ? [dict get $counts $reason] : 0}]
        set recorded [expr {[dict exists $record failures $reason] ? [dict get $record failures $reason] : 0}]
        if {$logged != $recorded} {
            error "$folder: the failed log has $logged points for $reason, the run record $recorded"
        }
    }
    dict create results $results failed $failed record $record
}

# The COUNT greatest ROWS by COLUMN; equal values keep the order of their points
proc vouch::study::top {rows column count} {
    set pairs [lmap row $rows {list [dict get $row $column] [dict get $row point] $row}]
    set sorted [lsort -real -decreasing -index 0 [lsort -integer -index 1 $pairs]]
    lmap pair [lrange $sorted 0 [expr {$count - 1}]] {lindex $pair 2}
}

# The reference thesis's rows, as taken from its text
proc vouch::study::read_thesis {path} {
    variable thesis_columns
    set rows {}
    foreach {number texts} [table $path "thesis table" $thesis_columns] {
        set row [dict create]
        dict for {name text} $texts {
            if {$name eq "table"} {
                if {![regexp {^3\.[1-7]$} $text]} {
                    error "$path:$number: '$text' is not a table of Chapter 3"
                }
            } elseif {$text eq "-" && $name in {gbw_hz gbw_per_ua}} {
                # Tables 3.3 and 3.4 print no GBW
            } elseif {![string is double -strict $text]} {
                error "$path:$number: $name '$text' is not a number"
            } else {
                set text [expr {double($text)}]
            }
            dict set row $name $text
        }
        lappend rows $row
    }
    return $rows
}

# The value of LIST nearest VALUE in log
proc vouch::study::nearest {value list} {
    set best {}
    foreach candidate $list {
        set distance [expr {abs(log($value / double($candidate)))}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $candidate $distance]
        }
    }
    lindex $best 0
}

# Weak, moderate or strong inversion of an IC, read at the thesis's grid value nearest it
proc vouch::study::region {ic} {
    set value [nearest $ic $vouch::study::thesis_ic]
    expr {$value < 0.1 ? "weak" : ($value > 10 ? "strong" : "moderate")}
}

# How many of ROWS put the device of COLUMN in each region, the most first;
# equal counts keep the order weak, moderate, strong
proc vouch::study::regions {rows column} {
    set counts [dict create weak 0 moderate 0 strong 0]
    foreach row $rows {
        dict incr counts [region [dict get $row $column]]
    }
    set pairs {}
    dict for {name count} $counts {
        if {$count} {
            lappend pairs [list $name $count]
        }
    }
    lsort -integer -decreasing -index 1 $pairs
}

# The region most of ROWS put the device of COLUMN in, or a list of two or three at a tie
proc vouch::study::majority {rows column} {
    set counts [regions $rows $column]
    if {![llength $counts]} {
        error "no rows to take a region from"
    }
    set most [lindex $counts 0 1]
    lmap pair $counts {
        if {[lindex $pair 1] != $most} continue
        lindex $pair 0
    }
}

# The verdict of one ranking against the thesis's rows: do the regions of M1 and M2 that
# most rows share agree? A region of ours that lies among the thesis's (its rows may split
# evenly too) agrees. Returns holds, holds in part (our rows split evenly between one of
# the thesis's regions and another) or differs, and the ways it falls short.
proc vouch::study::verdict {ours theirs} {
    set differences {}
    set splits {}
    foreach device {M1 M2} ours_column {ic_m1 ic_m2} theirs_column {if1 if2} {
        set mine [majority $ours $ours_column]
        set reference [majority $theirs $theirs_column]
        set shared 0
        set outside 0
        foreach name $mine {
            if {$name in $reference} {
                set shared 1
            } else {
                set outside 1
            }
        }
        if {!$outside} {
            continue
        }
        set where "where the thesis's rows put it in [join $reference { and }] inversion"
        if {$shared} {
            lappend splits "$device is split evenly between [join $mine { and }] inversion, $where"
        } else {
            lappend differences "$device sits mostly in [join $mine { and }] inversion $where"
        }
    }
    if {[llength $differences]} {
        return [list differs [concat $differences $splits]]
    }
    if {[llength $splits]} {
        return [list {holds in part} $splits]
    }
    return [list holds {}]
}

# Which roles of a point the model cannot draw, and why
proc vouch::study::undrawable {type id ic1 ic2} {
    set reasons {}
    foreach role {M1 M2} ic [list $ic1 $ic2] {
        if {[catch {vouch::size::role [list type $type id $id ic $ic length thesis]} message]} {
            regsub {^out of model range: } $message {} message
            lappend reasons "$role: $message"
        }
    }
    join $reasons {; }
}
