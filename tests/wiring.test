# layout/wiring.tcl on netlists written here, and on signoff's extraction of the built second_stage

source tests/bench.tcl
source layout/wiring.tcl

proc wiring_case {name lines} {
    write_text [file join [fresh_folder wiring $name] $name.spice] "[join $lines \n]\n"
}

# The command line's exit code and output, stderr included
proc wiring_run {args} {
    set code [catch {exec tclsh layout/wiring.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

# A: 2 + 1 + 2 = 5 fF, B: 1 + 2 = 3 fF, C: 2 fF
set two_nets [list \
    "* two nets" \
    ".subckt pair A B VSS" \
    "C1 A VSS 2f" \
    "C2 A B 1f" \
    "C3 C A 2e-15" \
    "C4 B VSS 2f" \
    ".ends"]

test wiring-largest-both-orders {the net with the larger sum is named largest in either order of asking} -body {
    set path [wiring_case two_nets $two_nets]
    set lines {}
    foreach nets {{A B} {B A} {B C} {C B}} {
        lassign [wiring_run $path pair {*}$nets] code output
        lappend lines $code [lindex [split $output \n] end]
    }
    return $lines
} -result {0 {pair: largest A, 5.00 fF} 0 {pair: largest A, 5.00 fF} 0 {pair: largest B, 3.00 fF} 0 {pair: largest B, 3.00 fF}}

test wiring-sums {each net's sum to the substrate and to each other net, in fF} -body {
    set netlist [wiring::read [wiring_case sums $two_nets] pair]
    lmap net {A B C} {
        set wiring [wiring::net $netlist $net]
        list $net [format %.2f [dict get $wiring total]] [format %.2f [dict get $wiring substrate]] \
            [dict map {other femto} [dict get $wiring others] {format %.2f $femto}]
    }
} -result {{A 5.00 2.00 {B 1.00 C 2.00}} {B 3.00 2.00 {A 1.00}} {C 2.00 0.00 {A 2.00}}}

test wiring-pieces {pieces of one net are summed, and capacitors between them are left out} -body {
    set path [wiring_case pieces [list \
        ".subckt cell O1 OUT VDD" \
        "X0 OUT__label2xt0 O1__label1xt0 VDD VDD sg13_hv_pmos w=5u l=1u" \
        "Rw0 O1 O1__label1xt0 5.0" \
        "Rw1 O1 O1__label1xn1 2.0" \
        "Cw0 O1__label1xt0 OUT__label2xt0 1.5e-16" \
        "Cw1 OUT__label2xn1 O1__label1xn1 0.25f" \
        "Cw2 O1 VDD__label0xt1 1e-15" \
        "Cw3 O1__label1xt0 untied_substrate 5e-17" \
        "Cw4 O1__label1xt0 O1__label1xn1 7e-15" \
        "Cw5 OUT untied_substrate 9e-15" \
        "Rfloat0 untied_substrate 0 1e15" \
        "Rsubstrate untied_substrate 0 1m" \
        ".ends cell"]]
    set netlist [wiring::read $path cell]
    set wiring [wiring::net $netlist O1]
    list [dict get $netlist substrate] [format %.3f [dict get $wiring total]] [format %.3f [dict get $wiring substrate]] \
        [dict map {other femto} [dict get $wiring others] {format %.3f $femto}] [format %.3f [dict get $wiring same]]
} -result {untied_substrate 1.450 0.050 {OUT 0.400 VDD 1.000} 7.000}

test wiring-tied-substrate {without an Rsubstrate line the substrate is VSS, or the node given, and must be a net of the cell} -body {
    set tied [wiring_case tied {".subckt bank OUT VSS" "C1 OUT VSS__label0xt3 4f" "C2 OUT t1 1f" ".ends"}]
    set floating [wiring_case floating {".subckt load O1 VDD" "C1 O1 VDD 4f" ".ends"}]
    set wiring [wiring::net [wiring::read $tied bank] OUT]
    set given [wiring::net [wiring::read $tied bank t1] OUT]
    list [format %.2f [dict get $wiring substrate]] [format %.2f [dict get $given substrate]] \
        [catch {wiring::read $floating load} message] $message
} -result [list 4.00 1.00 1 "[file join [tcltest::temporaryDirectory] wiring floating floating.spice]: load has no Rsubstrate line and no net VSS to tie the substrate to"]

test wiring-substrate-conflict {a substrate given against the netlist's Rsubstrate line fails} -body {
    set path [wiring_case conflict {".subckt cell A" "C1 A sub 1f" "Rsubstrate sub 0 1m" ".ends"}]
    list [catch {wiring::read $path cell VSS} message] [string match "*the substrate of cell is sub, not VSS" $message]
} -result {1 1}

test wiring-missing-net {a net that is not in the netlist fails, on the command line too} -body {
    set path [wiring_case missing_net $two_nets]
    lassign [wiring_run $path pair A D] code output
    list [catch {wiring::net [wiring::read $path pair] D} message] [string match "*no net D in pair" $message] \
        $code [string match "wiring: *no net D in pair" $output]
} -result {1 1 1 1}

test wiring-no-capacitor {a net of the cell with no capacitor to another net fails} -body {
    set path [wiring_case no_capacitor {".subckt cell A B VSS" "C1 A VSS 1f" "C2 B B__label0xt1 1f" ".ends"}]
    list [catch {wiring::net [wiring::read $path cell] B} message] [string match "*holds no capacitor on B" $message]
} -result {1 1}

test wiring-garbled-lines {a capacitor line of three or five words, a value that does not parse, a negative value, a wire resistor across two nets, an element of another kind and a short resistor line all fail} -body {
    set results {}
    foreach {name line pattern} {
        short "C1 A VSS" "*capacitor line 'C1 A VSS' does not read as C NODE NODE VALUE"
        long "C1 A VSS 1f 2f" "*does not read as C NODE NODE VALUE"
        value "C1 A VSS 1q" "*capacitance in 'C1 A VSS 1q': '1q' is not a number"
        negative "C1 A VSS -1f" "*capacitance in 'C1 A VSS -1f' is negative"
        across "Rw0 A B__label0xt1 2.0" "*joins A and B__label0xt1, which are no pieces of one net"
        diode "D1 A VSS dantenna" "*'D1 A VSS dantenna' is no capacitor, wire resistor or substrate tie"
        float "Rfloat0 A 0" "*'Rfloat0 A 0' does not read as R NODE NODE VALUE"
    } {
        set path [wiring_case garbled_$name [list ".subckt pair A B VSS" "C0 A B 1f" $line ".ends"]]
        set code [catch {wiring::read $path pair} message]
        lappend results $name $code [string match $pattern $message]
    }
    lassign [wiring_run [wiring_case garbled_command [list ".subckt pair A B VSS" "C1 A VSS" ".ends"]] pair A] code output
    lappend results command $code [string match "wiring: *does not read as C NODE NODE VALUE" $output]
} -result {short 1 1 long 1 1 value 1 1 negative 1 1 across 1 1 diode 1 1 float 1 1 command 1 1}

test wiring-missing-file {a missing netlist and a cell not in the netlist both fail} -body {
    set path [wiring_case cell_missing $two_nets]
    lassign [wiring_run [file join [tcltest::temporaryDirectory] wiring none.spice] pair A] code output
    list $code [string match "wiring: netlist *none.spice not found" $output] \
        [catch {wiring::read $path other} message] [string match "*no subcircuit other" $message]
} -result {1 1 1 1}

test wiring-usage {too few arguments fail with the usage} -body {
    wiring_run build/extracted/second_stage.spice second_stage
} -result {1 {wiring: usage: tclsh layout/wiring.tcl [-substrate NODE] NETLIST CELL NET [NET...]}}

# O1 of the built second_stage, from signoff's extraction
set stage_netlist build/extracted/second_stage.spice
file delete $stage_netlist
exec signoff extract signoff/baseband_amp.toml second_stage
set stage_o1 [wiring::net [wiring::read $stage_netlist second_stage] O1]
puts [wiring::line second_stage O1 $stage_o1 untied_substrate]

test wiring-second-stage-hand {O1 of second_stage equals the hand sum of its capacitor lines in the extracted netlist} -body {
    # Cw0, Cw1, Cw5 and Cw8 to OUT; Cw2, Cw3, Cw6 and Cw9 to VDD; Cw4, Cw7 and Cw10 to the substrate
    set out [expr {(1.5247e-16 + 1.5247e-16 + 1.5247e-16 + 1.5247e-16) * 1e15}]
    set vdd [expr {(8.48023e-16 + 8.48023e-16 + 8.48023e-16 + 8.48023e-16) * 1e15}]
    set substrate [expr {(9.891e-17 + 4.9455e-17 + 4.9455e-17) * 1e15}]
    set hand [list [expr {$out + $vdd + $substrate}] $substrate $out $vdd]
    set script [list [dict get $stage_o1 total] [dict get $stage_o1 substrate] \
        [dict get $stage_o1 others OUT] [dict get $stage_o1 others VDD]]
    list [lsort [dict keys [dict get $stage_o1 others]]] {*}[lmap a $hand b $script {
        expr {abs($a - $b) <= 1e-9 * $a ? "equal" : "$b fF by the script, $a fF by hand"}
    }]
} -result {{OUT VDD} equal equal equal equal}

# The kit's area capacitance of LAYER (allpoly, allm1, allm2) in aF/um2, from the nominal
# variant of its Magic extraction rules
proc kit_area_cap {layer} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set text [read_file $path "the kit's Magic extraction rules"]
    if {![regexp {\nvariants \(\)\n(.*?)\nvariants } $text -> nominal]} {
        error "$path has no nominal variant"
    }
    if {![regexp -line "^\\s*defaultareacap\\s+$layer\\s+\\S+\\s+(\\S+)\\s*\$" $nominal -> value]} {
        error "$path gives no nominal defaultareacap of $layer"
    }
    vouch::units::positive $value "defaultareacap of $layer"
}

# O1's field poly (off Activ), its Metal1 off its own poly and its Metal2, in um2, from the GDS
proc o1_areas {gds} {
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
poly, cont, metal1, via1, metal2 = [l2n.make_layer(layout.layer(n, 0), name) for n, name in
    ((5, "poly"), (6, "cont"), (8, "metal1"), (19, "via1"), (10, "metal2"))]
label1 = l2n.make_text_layer(layout.layer(8, 25), "label1")
label2 = l2n.make_text_layer(layout.layer(10, 25), "label2")
for lower, upper in ((poly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
    l2n.connect(lower)
    l2n.connect(lower, upper)
l2n.connect(metal2)
l2n.connect(metal1, label1)
l2n.connect(metal2, label2)
l2n.extract_netlist()
net = l2n.netlist().circuit_by_name(top.name).net_by_name("O1")
if net is None:
    sys.exit("no net O1 in " + sys.argv[1])
def shapes(layer):
    region = l2n.shapes_of_net(net, layer, True)
    region.merge()
    return region
active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
gate_poly = shapes(poly)
print((gate_poly - active).area() / 1e6, (shapes(metal1) - gate_poly).area() / 1e6, shapes(metal2).area() / 1e6)
}
    regexp -all -inline {\S+} [exec $::env(PYTHON_EXE) - $gds << $script]
}

test wiring-second-stage-area {O1 of second_stage lies within a factor of 2 of its poly and metal area times the kit's area capacitance} -body {
    lassign [o1_areas build/gds/second_stage.gds] poly metal1 metal2
    set estimate [expr {($poly * [kit_area_cap allpoly] + $metal1 * [kit_area_cap allm1] + $metal2 * [kit_area_cap allm2]) / 1000.0}]
    set total [dict get $stage_o1 total]
    puts [format "second_stage: O1 field poly %.3f um2, Metal1 %.3f um2, Metal2 %.3f um2, %.3f fF by area against %.2f fF extracted" \
        $poly $metal1 $metal2 $estimate $total]
    set ratio [expr {$total / $estimate}]
    expr {$ratio >= 0.5 && $ratio <= 2.0 ? "within" : [format "%.1f times the area estimate" $ratio]}
} -result within
