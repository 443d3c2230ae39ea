# Pending guard: a whole-check row must not cover a check with a passing item

proc guard {report pending} {
    set code [catch {exec tclsh signoff/pending_guard.tcl tests/cases/$report tests/cases/$pending 2>@1} text]
    return [list $code $text]
}

proc code {report pending} {
    return [lindex [guard $report $pending] 0]
}

test guard-pass-then-fail {a whole-check row over one passing and one failing item fails} -body {
    guard report_pass_fail.json pending_whole_drc
} -match glob -result {1 {*baseband_amp:drc covers drc, whose item input_pair passes*}}

test guard-fail-then-pass {the same items in the other order fail too} -body {
    code report_fail_pass.json pending_whole_drc
} -result 1

test guard-rows-reversed {the same rows in the other order fail too} -body {
    list [code report_pass_fail.json pending_whole_drc_reversed] [code report_fail_pass.json pending_whole_drc_reversed]
} -result {1 1}

test guard-all-fail {a whole-check row over items that all fail passes} -body {
    list [code report_all_fail.json pending_whole_drc] [code report_all_fail.json pending_whole_drc_reversed]
} -result {0 0}

test guard-whole-spec {a whole spec row over a passing dc_gain fails} -body {
    guard report_all_fail.json pending_whole_spec
} -match glob -result {1 {*baseband_amp:spec covers spec, whose item dc_gain passes*}}

test guard-items {item rows and rows of other names pass} -body {
    list [code report_pass_fail.json pending_items] [code report_fail_pass.json pending_items]
} -result {0 0}

test guard-wildcard {a row over every check fails where any item passes} -body {
    code report_pass_fail.json pending_wildcard
} -result 1

test guard-missing-report {a missing report fails} -body {
    guard no_such_report.json pending_items
} -match glob -result {1 {*not found*}}

test guard-missing-pending {a missing pending list fails} -body {
    guard report_all_fail.json no_such_pending
} -match glob -result {1 {*not found*}}

foreach {case message} {
    report_garbled.json   {is not JSON}
    report_no_checks.json {has no 'checks'}
    report_no_status.json {without name or status}
} {
    test guard-bad-$case "a garbled report ($case) fails" -body {
        guard $case pending_items
    } -match glob -result [list 1 *$message*]
}

test guard-garbled-pending {a pending line that is no row fails} -body {
    guard report_all_fail.json pending_garbled
} -match glob -result {1 {*line 2 does not read as a pending row*}}

test guard-item-wildcard {an item row whose pattern takes in a passing item fails, in both item orders} -body {
    list [code report_pass_fail.json pending_item_wildcard] [code report_fail_pass.json pending_item_wildcard]
} -result {1 1}

test guard-item-pattern {an item pattern that takes in only failing items passes, in both item orders} -body {
    list [code report_pass_fail.json pending_item_pattern] [code report_fail_pass.json pending_item_pattern]
} -result {0 0}
