#!/usr/bin/env tclsh
# Fails when a pending row covers a passing item of the report, as a whole-check row (NAME:CHECK) does
# wherever its check has one.
# usage: tclsh signoff/pending_guard.tcl [report.json] [pending]

package require json

source [file join [file dirname [file dirname [file normalize [info script]]]] rules files.tcl]

proc read_report {path} {
    set text [read_file $path report]
    if {[catch {json::json2dict $text} report]} {
        error "report $path is not JSON: $report"
    }
    foreach key {name checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "report $path has no '$key'"
        }
    }
    dict for {check body} [dict get $report checks] {
        if {[catch {dict get $body items} items]} {
            error "report $path: check $check has no item list"
        }
        foreach item $items {
            if {[catch {dict get $item name}] || [catch {dict get $item status}]} {
                error "report $path: check $check has an item without name or status"
            }
        }
    }
    return $report
}

# Rows as {key reason}; a line that is not a key and a reason is an error.
proc read_pending {path} {
    set rows {}
    set number 0
    foreach line [split [read_file $path "pending list"] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_*.-]+(?::[A-Za-z0-9_*./-]+){1,2})\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number does not read as a pending row: $line"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Rows of this report that cover a passing item. A whole-check row (NAME:CHECK) covers every
# item of its check, and an item row with a pattern such as NAME:CHECK:* covers the items it matches.
proc covering_rows {report rows} {
    set name [dict get $report name]
    set faults {}
    foreach row $rows {
        set parts [split [lindex $row 0] :]
        lassign $parts row_name row_check row_item
        if {[llength $parts] == 2} {
            set row_item *
        }
        if {![string match $row_name $name]} {
            continue
        }
        dict for {check body} [dict get $report checks] {
            if {![string match $row_check $check]} {
                continue
            }
            foreach item [dict get $body items] {
                if {[dict get $item status] eq "pass" && [string match $row_item [dict get $item name]]} {
                    lappend faults "[lindex $row 0] covers $check, whose item [dict get $item name] passes"
                    break
                }
            }
        }
    }
    return $faults
}

proc main {arguments} {
    set report_path [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "build/signoff/baseband_amp/report.json"}]
    set pending_path [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "signoff/pending"}]
    if {[catch {
        set report [read_report $report_path]
        set rows [read_pending $pending_path]
    } message]} {
        puts stderr "pending_guard: $message"
        return 1
    }
    set faults [covering_rows $report $rows]
    foreach fault $faults {
        puts stderr "pending_guard: $fault; narrow it to its unmet items"
    }
    if {[llength $faults] > 0} {
        return 1
    }
    puts "pending_guard: no pending row covers a passing item ([llength $rows] rows)"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
