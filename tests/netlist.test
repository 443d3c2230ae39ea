# The shared SPICE netlist reader

source tests/bench.tcl
source tests/extracted.tcl

proc flat {text cell} {
    vouch::netlist::flatten [vouch::netlist::read $text case.sp] $cell
}

# Each device of CELL as its name, nets and model
proc flat_devices {text cell} {
    lmap device [dict get [flat $text $cell] devices] {
        list [dict get $device name] [dict get $device nets] [dict get $device model]
    }
}

# Two halves of two unit fingers each, with a resistor and a kit capacitor beside them
set two_levels {* two levels
.subckt unit d g s b
XM1 d g s b sg13_hv_nmos w=5u l=3u ng=1
.ends
.subckt half out in tail b
Xa out in mid b unit
Xb mid in tail b unit
.ends
.subckt top p n tail vss
Xleft p n tail vss half
Xright n p tail vss half
Rload p n 1k
XC1 p vss cap_cmim w=10u l=10u
.ends
.end
}

test netlist-two-levels {devices two levels down are named by their instance paths, and so are the nets inside each half} -body {
    flat_devices $two_levels top
} -result {{Xleft/Xa/XM1 {p n Xleft/mid vss} sg13_hv_nmos} {Xleft/Xb/XM1 {Xleft/mid n tail vss} sg13_hv_nmos} {Xright/Xa/XM1 {n p Xright/mid vss} sg13_hv_nmos} {Xright/Xb/XM1 {Xright/mid p tail vss} sg13_hv_nmos}}

test netlist-inner-cell {a subcircuit flattened on its own keeps its internal nets plain} -body {
    flat_devices $two_levels half
} -result {{Xa/XM1 {out in mid b} sg13_hv_nmos} {Xb/XM1 {mid in tail b} sg13_hv_nmos}}

test netlist-others {the resistor is listed among the other elements with its place, and the capacitor among the external instances} -body {
    set netlist [vouch::netlist::read $two_levels case.sp]
    set external [dict get [vouch::netlist::flatten $netlist top] external]
    list [dict get $netlist circuits top others] \
        [lmap instance $external {list [dict get $instance name] [dict get $instance model] [dict get $instance where]}]
} -result {{{line {Rload p n 1k} where case.sp:12}} {{XC1 cap_cmim case.sp:13}}}

test netlist-top-lines {lines outside every subcircuit are listed with their places, and .end is dropped} -body {
    dict get [vouch::netlist::read "V1 a 0 1\n.subckt c a\n.ends\n.end\n.include x.inc\n" case.sp] top
} -result {{line {V1 a 0 1} where case.sp:1} {line {.include x.inc} where case.sp:5}}

test netlist-global {a .global net and net 0 stay one net in every instance} -body {
    flat_devices {.global sub
.subckt leaf a
XM a 0 sub sub sg13_lv_nmos w=1u l=1u
.ends
.subckt cell a
Xone a leaf
Xtwo a leaf
.ends
} cell
} -result {{Xone/XM {a 0 sub sub} sg13_lv_nmos} {Xtwo/XM {a 0 sub sub} sg13_lv_nmos}}

test netlist-params {parameters are kept on .subckt, X and M lines, keys in lower case} -body {
    set netlist [vouch::netlist::read {.subckt leaf d g s b params: wf=1u
XM1 d g s b sg13_hv_nmos W=5u l = 3u ng=1
M2 d g s b sg13_lv_pmos w=1u l=0.13u m=2
.ends
.subckt cell d g s b
Xu d g s b leaf params: wf=2u
.ends
} case.sp]
    list [dict get $netlist circuits leaf params] [dict get $netlist circuits leaf ports] \
        [dict get [lindex [dict get $netlist circuits cell instances] 0] params] \
        [lmap device [dict get [vouch::netlist::flatten $netlist cell] devices] {dict get $device params}]
} -result {{wf 1u} {d g s b} {wf 2u} {{w 5u l 3u ng 1} {w 1u l 0.13u m 2}}}

test netlist-continuation {+ lines join the line they continue across comments, and the device keeps the first line's place} -body {
    set netlist [vouch::netlist::read {.subckt cell d g s b
XM1 d g
* a comment between
+ s b sg13_hv_nmos ; the model
+ w=5u
+ l=3u $ the length
.ends
} case.sp]
    set device [lindex [dict get [vouch::netlist::flatten $netlist cell] devices] 0]
    list [dict get $device nets] [dict get $device params] [dict get $device where]
} -result {{d g s b} {w 5u l 3u} case.sp:2}

test netlist-case {keywords and the kit's models are read in any case, and names keep theirs} -body {
    flat_devices {.SUBCKT Cell D G S B
XM1 D G S B SG13_HV_NMOS w=5u l=3u
.ENDS Cell
} Cell
} -result {{XM1 {D G S B} sg13_hv_nmos}}

test netlist-four-nets {a kit MOS of exactly four nets is read, and one of three or five fails} -body {
    list [flat_devices ".subckt c a\nXM a a a a sg13_hv_nmos\n.ends" c] \
        [catch {flat ".subckt c a\nXM a a a sg13_hv_nmos\n.ends" c} message] $message \
        [catch {flat ".subckt c a\nXM a a a a a sg13_hv_nmos\n.ends" c} message] $message
} -result {{{XM {a a a a} sg13_hv_nmos}} 1 {case.sp:2: MOS instance XM in c has 3 nets, not four} 1 {case.sp:2: MOS instance XM in c has 5 nets, not four}}

test netlist-port-count {an instance with one net fewer or one more than its subcircuit's ports fails} -body {
    set unit ".subckt unit a b\nXM a b a a sg13_hv_nmos\n.ends\n"
    list [catch {flat "$unit.subckt c a\nXu a unit\n.ends" c} message] $message \
        [catch {flat "$unit.subckt c a\nXu a a a unit\n.ends" c} message] $message
} -result {1 {case.sp:5: instance Xu of unit has 1 nets for 2 ports} 1 {case.sp:5: instance Xu of unit has 3 nets for 2 ports}}

test netlist-port-twice {a port named twice meets the first of its nets, in either order} -body {
    set unit ".subckt unit a a\nXM a a a a sg13_hv_nmos\n.ends\n"
    list [flat_devices "$unit.subckt c x y\nXu x y unit\n.ends" c] [flat_devices "$unit.subckt c x y\nXu y x unit\n.ends" c]
} -result {{{Xu/XM {x x x x} sg13_hv_nmos}} {{Xu/XM {y y y y} sg13_hv_nmos}}}

foreach {case text message} {
    subckt-inside {.subckt a x
.subckt b y
.ends
.ends} {case.sp:2: .subckt b inside subcircuit a}
    subckt-no-name {.subckt
.ends} {case.sp:1: .subckt without a name}
    ends-outside {.subckt a x
.ends
.ends} {case.sp:3: .ends outside a subcircuit}
    ends-other {.subckt a x
.ends b} {case.sp:2: .ends b closes subcircuit a}
    twice {.subckt a x
.ends
* again
.subckt a y
.ends} {case.sp:4: subcircuit a is defined twice, first at case.sp:1}
    no-ends {.subckt a x
XM x x x x sg13_hv_nmos} {case.sp:1: subcircuit a has no .ends}
    continuation {* nothing before
+ w=1u
.subckt a x
.ends} {case.sp:2: continuation line '+ w=1u' follows no line}
    no-subcircuit {.subckt a x
Xu w=1u
.ends} {case.sp:2: instance Xu in a names no subcircuit}
    mos-no-model {.subckt a x
M1 l=1u
.ends} {case.sp:2: MOS line M1 in a names no model}
    mos-other-model {.subckt a x
M1 x x x x nmos
.ends} {case.sp:2: MOS line M1 in a has model nmos, which is no MOS of the kit}
    mos-three-nets {.subckt a x
M1 x x x sg13_hv_nmos
.ends} {case.sp:2: MOS instance M1 in a has 3 nets, not four}
    after-params {.subckt a x
XM x x x x sg13_hv_nmos w=1u l 1u
.ends} {case.sp:2: 'l' after the parameters of 'XM x x x x sg13_hv_nmos w=1u l 1u'}
    itself {.subckt a x
XM x x x x sg13_hv_nmos
Xa x a
.ends} {case.sp:3: subcircuit a contains itself}
    itself-through {.subckt a x
Xb x b
.ends
.subckt b y
XM y y y y sg13_hv_nmos
Xa y a
.ends} {case.sp:6: subcircuit a contains itself}
    no-cell {.subckt b x
XM x x x x sg13_hv_nmos
.ends} {case.sp: no subcircuit a}
    empty {} {case.sp: no subcircuit a}
    no-mos {.subckt a x
XR x y x rhigh w=1u l=1u
.ends} {case.sp: a holds no MOS device}
} {
    test netlist-fails-$case "a netlist that cannot be read or flattened ($case) fails" -body {
        flat $text a
    } -returnCodes error -result $message
}

# The finger read-back's refusals on top of the reader

# The read-back's fingers of cell c in a netlist of LINES inside it, or its error
proc read_back {name lines {outside {}}} {
    set text ".subckt c a b\nXM a b a b sg13_hv_nmos w=5u l=3u\n[join $lines \n]\n.ends\n$outside"
    set path [write_text [file join [tcltest::temporaryDirectory] netlist_$name.spice] $text]
    set code [catch {extracted::devices $path c} result]
    list $code [string map [list $path case.spice] $result]
}

test netlist-read-back-capacitor {a capacitor of two nodes and a value is passed over, and one without its value fails} -body {
    list [read_back capacitor {{C1 a b 1.2f}}] [read_back capacitor_short {{C1 a b}}]
} -result {{0 {{XM sg13_hv_nmos a b a b 5.0 3.0}}} {1 {case.spice:3: capacitor line 'C1 a b' cannot be read}}}

test netlist-read-back-refused {a resistor, a kit resistor's instance and a line outside the cell fail} -body {
    list [read_back resistor {{R1 a b 12.5}}] [read_back rhigh {{XR1 a b b rhigh w=1u l=1u}}] \
        [read_back outside {} {V1 a 0 1}]
} -result {{1 {case.spice:3: unknown element or command 'R1 a b 12.5'}} {1 {case.spice:3: XR1 is an instance of rhigh, which is neither a MOS of the kit nor a subcircuit here}} {1 {case.spice:5: 'V1 a 0 1' outside a subcircuit}}}
