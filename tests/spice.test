# The ngspice runner and the corner reader

lappend auto_path [pwd]
package require vouch

set run_root [file join [tcltest::temporaryDirectory] spice_runs]

proc run_deck {name deck {expect {}}} {
    vouch::spice::run [file join $::run_root $name] $name $deck $expect
}

# A resistor divider whose figures are known
set divider {* divider
V1 a 0 3.3
R1 a b 1k
R2 b 0 2k
.control
op
echo "vb = $&v(b)"
let current = -i(v1)
echo "ia = $&current"
.endc
.end
}

test spice-divider {a deck's figures come back by name} -body {
    set figures [run_deck divider $divider {vb ia}]
    list [format %.4f [dict get $figures vb]] [format %.4e [dict get $figures ia]]
} -result {2.2000 1.1000e-03}

test spice-folder {the run folder holds the deck, its log and the kit's .spiceinit} -body {
    run_deck folder $divider
    set folder [file join $run_root folder]
    lsort [concat [glob -tails -directory $folder -types {f hidden} *] [glob -tails -directory $folder -types f *]]
} -result {.spiceinit folder.log folder.sp}

test spice-one-thread {the runner asks ngspice for one thread} -body {
    run_deck thread $divider
    set channel [open [file join $run_root thread thread.sp]]
    set text [read $channel]
    close $channel
    regexp -line {^set num_threads=1$} $text
} -result 1

test spice-kit {a deck on the kit's models runs at a locked corner} -body {
    set corner [lindex [vouch::corners::read] 0]
    set deck [join [list "* one hv nmos" {*}[vouch::spice::corner_lines $corner] \
        "VG g 0 0.8" "VD d 0 1.65" "XM1 d g 0 0 sg13_hv_nmos w=10u l=3u ng=1" \
        .control op {echo "id = $&@n.xm1.nsg13_hv_nmos[ids]"} .endc .end] \n]
    expr {[dict get [run_deck kit $deck id] id] > 1e-6}
} -result 1

test spice-missing-value {a name the deck never prints fails} -body {
    run_deck missing $divider {vb vc}
} -returnCodes error -match glob -result {*missing.sp: no value printed for vc}

test spice-empty-value {an empty value fails and names the line} -body {
    run_deck empty [string map {{$&v(b)} {$&nosuch}} $divider] vb
} -returnCodes error -match glob -result {*empty.sp: Error: &nosuch: no such variable.}

test spice-bad-library {a library section the kit lacks fails with ngspice's message} -body {
    run_deck library [join [list "* bad section" ".lib cornerMOShv.lib mos_xx" {*}[lrange [split $divider \n] 1 end]] \n]
} -returnCodes error -match glob -result {*library.sp: ngspice failed: ERROR, library file cornerMOShv.lib, section definition mos_xx not found}

test spice-unknown-device {an unknown subcircuit fails} -body {
    run_deck device [string map {{R2 b 0 2k} {X2 b 0 no_such_cell}} $divider] vb
} -returnCodes error -match glob -result {*device.sp: *unknown subckt*}

test spice-no-control {a deck without a control section is refused} -body {
    run_deck bare "* bare\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
} -returnCodes error -result {bare: the deck has no .control section}

test spice-no-kit {a PDK_ROOT without the kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $run_root nokit]
    set code [catch {run_deck nokit $divider} message]
    set ::env(PDK_ROOT) $saved
    list $code $message
} -match glob -result {1 {no ngspice set-up of ihp-sg13g2 under PDK_ROOT=*}}

test spice-no-ngspice {a PATH without ngspice fails} -body {
    set bare [file join $run_root bare_path]
    file mkdir $bare
    foreach tool {env sh stdbuf} {
        if {![file exists [file join $bare $tool]]} {
            file link -symbolic [file join $bare $tool] [auto_execok $tool]
        }
    }
    set saved $::env(PATH)
    set ::env(PATH) $bare
    set code [catch {run_deck nongspice $divider} message]
    set ::env(PATH) $saved
    list $code $message
} -match regexp -result {^1 \{.*nongspice\.sp: ngspice failed: .*ngspice.*(not found|No such file or directory)\}$}

# Reading a log

foreach {name text message} {
    garbled "x = 1.2.3\n" {deck.sp: unreadable value in line 'x = 1.2.3'}
    nan "x = nan\n" {deck.sp: unreadable value in line 'x = nan'}
    underflow "x = 1e-400\n" {deck.sp: unreadable value in line 'x = 1e-400'}
    twice "x = 1\nx = 2\n" {deck.sp: x is printed twice}
    error-line "x = 1\nError: argument out of range for divide\n" {deck.sp: Error: argument out of range for divide}
    checkvalid "Warning from checkvalid: vector v is not available or has zero length.\nx = 1\n" {deck.sp: Warning from checkvalid: vector v is not available or has zero length.}
    aborted "doAnalyses: iteration limit reached\nop simulation(s) aborted\n" {deck.sp: doAnalyses: iteration limit reached}
} {
    test spice-log-$name "a log with $name fails" -body {
        vouch::spice::figures deck.sp $text {}
    } -returnCodes error -result $message
}

test spice-log-leading-zero {a leading zero reads as decimal, not octal} -body {
    vouch::spice::figures deck.sp "vdd = 027\n" vdd
} -result {vdd 27.0}

test spice-log-prose {ngspice's own lines with an equals sign are not figures} -body {
    vouch::spice::figures deck.sp "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain = -1.5e+02\n" gain
} -result {gain -150.0}

# Reading a data file

proc data_file {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test spice-columns {a data file comes back by column} -body {
    vouch::spice::read_columns [data_file good.dat " v-sweep a b\n 0 1 2\n 1 3 4\n"] v-sweep {a b}
} -result {sweep {0 1} a {1 3} b {2 4}}

foreach {name text message} {
    header " v-sweep a c\n 0 1 2\n" {*: column c where b was expected}
    short-line " v-sweep a b\n 0 1 2\n 1 3\n" {*: line 3 has 2 fields}
    garbled " v-sweep a b\n 0 1 2\n 1 3 nan\n" {*: line 3: 'nan' is not a number}
    no-rows " v-sweep a b\n" {*: no data rows}
    scale " frequency a b\n 0 1 2\n" {*: column frequency where v-sweep was expected}
    braces " v-sweep a b\n 0 1 2\n 1 {3 4}\n" {*: line 3: '\{3' is not a number}
    underflow " v-sweep a b\n 0 1 2\n 1 3 1e-400\n" {*: line 3: '1e-400' is not a number}
    falling " v-sweep a b\n 0 1 2\n 1 3 4\n 0.5 5 6\n" {*: line 4: the v-sweep column does not rise}
} {
    test spice-columns-$name "a data file with $name fails" -body {
        vouch::spice::read_columns [data_file $name.dat $text] v-sweep {a b}
    } -returnCodes error -match glob -result $message
}

test spice-columns-missing {a missing data file fails} -body {
    vouch::spice::read_columns [file join [tcltest::temporaryDirectory] none.dat] v-sweep {a b}
} -returnCodes error -match glob -result {*none.dat: no data file}

# Corners

test corners-locked {the five locked corners, in the file's order} -body {
    lmap corner [vouch::corners::read] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp]
    }
} -result {{tt tt 27.0} {ss_hot_rcmax ss 125.0} {ss_hot_rcmin ss 125.0} {ff_cold_rcmax ff -40.0} {ff_cold_rcmin ff -40.0}}

test corners-pick {corners are picked by name in the file's order} -body {
    lmap corner [vouch::corners::pick [vouch::corners::read] {ff_cold_rcmin tt}] {dict get $corner name}
} -result {tt ff_cold_rcmin}

test corners-spaced {a table header with spaces inside the brackets still opens a corner} -body {
    lmap corner [vouch::corners::read [data_file spaced.toml "\[\[ corner \]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n\[\[corner\]\]\nname = \"hot\"\nprocess = \"ss\"\ntemp = 125\n"]] {
        dict get $corner name
    }
} -result {tt hot}

test corners-leading-zero {a temperature of 027 reads as 27 C, not as octal 23} -body {
    dict get [lindex [vouch::corners::read [data_file octal.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 027\n"]] 0] temp
} -result 27.0

test corners-pick-twice {a corner named twice on the command line fails} -body {
    vouch::corners::pick [vouch::corners::read] {tt tt}
} -returnCodes error -result {corner names repeat: tt, tt}

test corners-unknown {an unknown corner name fails} -body {
    vouch::corners::pick [vouch::corners::read] {hot}
} -returnCodes error -match glob -result {unknown corner 'hot'*}

foreach {name text message} {
    no-temp "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n" {*: a corner has no temp}
    garbled "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\ntemp = 27\n" {*:3: cannot read the value of process}
    bad-line "\[\[corner\]\]\nname = \"tt\"\nprocess\ntemp = 27\n" {*:3: cannot read 'process'}
    twice "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\ntemp = 85\n" {*:5: temp is given twice}
    unknown-key "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntmep = 100\ntemp = 27\n" {*:4: unknown corner key 'tmep'}
    same-name "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"ff\"\ntemp = -40\n" {*: corner names repeat (tt, tt)}
    empty-name "\[\[corner\]\]\nname = \"\"\nprocess = \"tt\"\ntemp = 27\n" {*: corner name '' must be letters*}
    process "\[\[corner\]\]\nname = \"tt\"\nprocess = \"/../../tmp/x\"\ntemp = 27\n" {*: corner tt has process '/../../tmp/x', not one of tt, ss, ff, sf, fs}
    cold "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = -300\n" {*: corner tt has a temperature that is not a number above -273.15 C}
    no-corner "kind = \"analog\"\n\[\[spec\]\]\nname = \"gain\"\n" {*holds no \[\[corner\]\] table}
} {
    test corners-$name "a limits file with $name fails" -body {
        vouch::corners::read [data_file $name.toml $text]
    } -returnCodes error -match glob -result $message
}

test corners-missing {a missing limits file fails} -body {
    vouch::corners::read [file join [tcltest::temporaryDirectory] missing.toml]
} -returnCodes error -match glob -result {limits file *missing.toml not found}
