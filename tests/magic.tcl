# Running a Magic script headless for the tests, with extra environment entries

proc magic_run {script environment} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} text]
    dict for {name value} $environment {
        unset ::env($name)
    }
    return [list $code $text]
}

# Magic's extraction of TOP from a GDS into FOLDER; returns the netlist's path. With
# parasitics, every wiring capacitance is kept, to the substrate node named in TOP.ext.
# Cells named in FLATTEN are flattened on reading, which an rhigh segment needs: finish_gds.py
# adds its EXTBlock and nSD in the top cell, and Magic sees a resistor only where one cell
# holds every layer of it.
proc magic_extract {gds top folder {parasitics 0} {flatten {}}} {
    if {![file readable $gds]} {
        error "layout $gds not found"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set netlist [file join $folder $top.spice]
    file delete $netlist
    set lines [lmap cell $flatten {list gds flatglob $cell}]
    lappend lines "gds read [file normalize $gds]" "load $top" "cd $folder" "extract all" "ext2spice lvs"
    if {$parasitics} {
        lappend lines "ext2spice cthresh 0"
    }
    lappend lines "ext2spice -o $netlist" "quit -noprompt"
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    lassign [magic_run $script {}] code text
    if {$code || ![file exists $netlist]} {
        error "magic did not extract $top from $gds: $text"
    }
    return $netlist
}

# The substrate node of an extraction's netlist, from the .ext beside it
proc magic_substrate {netlist} {
    set ext [file rootname $netlist].ext
    set channel [open $ext]
    set text [read $channel]
    close $channel
    if {![regexp -line {^substrate "([^"]+)"} $text -> node]} {
        error "$ext names no substrate node"
    }
    # ext2spice writes a global name without its trailing !
    return [string trimright $node !]
}
