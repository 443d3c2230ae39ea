# The reference thesis's own sizing arithmetic (Appendix B, calc_wl) against its printed tables

lappend auto_path [pwd]
package require vouch

# The thesis's constants; its I0 leaves out n, which goes by IC buckets
set thesis_mu 513.5602
set thesis_cox [expr {8.884e-14 * 3.9 / 13.5e-7}]
set thesis_ut 25.86e-3
set thesis_i0 [expr {2.0 * $thesis_mu * $thesis_cox * $thesis_ut * $thesis_ut}]

proc thesis_n {ic} {
    expr {$ic < 0.1 ? 1.6 : ($ic < 10.0 ? 1.45 : 1.3)}
}

proc thesis_i0 {ic length} {
    expr {[thesis_n $ic] * $::thesis_i0}
}

# As the thesis prints sizes: to 0.1 um, and four significant figures from 1000 um up
proc thesis_format {value} {
    if {$value >= 1000} {
        return [format %.0f [format %.4g $value]]
    }
    format %.1f $value
}

proc thesis_size {id_ua ic} {
    lassign [vouch::size::thesis_rule [expr {$id_ua * 1e-6}] $ic 0.9 1e9 3.0 [list thesis_i0 $ic]] width length
    list [thesis_format $width] [thesis_format $length]
}

proc thesis_rows {} {
    set channel [open studies/cascode/thesis_tables.tsv]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lmap line [lrange $lines 2 end] {split $line \t}
}

proc thesis_misses {table} {
    set misses {}
    set count 0
    foreach row [thesis_rows] {
        lassign $row number vbdiff id if1 if2 w1 l1 w2 l2
        if {$number ne $table} continue
        incr count
        foreach ic [list $if1 $if2] printed [list [list $w1 $l1] [list $w2 $l2]] {
            set ours [thesis_size $id $ic]
            if {$ours ne $printed} {
                lappend misses "ID $id IC $ic: [join $ours /] against [join $printed /]"
            }
        }
    }
    list $count $misses
}

test thesis-fixture {the fixture holds every row of Tables 3.1 to 3.7} -body {
    llength [thesis_rows]
} -result 122

foreach {table rows} {3.1 20 3.2 20 3.3 11 3.4 11 3.5 20 3.6 20 3.7 20} {
    test thesis-table-$table "calc_wl reproduces W/L of Table $table" -body {
        thesis_misses $table
    } -result [list $rows {}]
}

test thesis-format {the thesis's print rule} -body {
    list [thesis_format 687.46] [thesis_format 2062.6] [thesis_format 1063.6] [thesis_format 0.9]
} -result {687.5 2063 1064 0.9}

test thesis-width-kept {a W above the minimum keeps the minimum L} -body {
    thesis_size 10 0.1
} -result {352.1 0.9}

test thesis-width-stretched {a W under the minimum stretches L and holds W at 3 um} -body {
    thesis_size 0.3 3
} -result {3.0 7.7}
