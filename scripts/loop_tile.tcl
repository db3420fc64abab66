# Loop gain of pixel 0 on the extracted tile, cut at Q5's gate

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# Pixel 0's Q5 is the one thick-oxide nMOS with its gate on VPL and a
# source or drain on PD0. Its gate moves to VPLG, and the injection
# sources go between VPLG and VPL, so everything else stays as extracted.
proc cut_netlist {text} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt ardlam_tile\s}]
    set stop [lsearch -start [expr {max($start, 0)}] -regexp $lines {^\.ends}]
    if {$start < 0 || $stop < $start} {
        error "loop_tile: the netlist has no subcircuit ardlam_tile"
    }
    set found {}
    for {set index $start} {$index < $stop} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[lindex $fields 5] eq "sg13_hv_nmos" && [string tolower [lindex $fields 2]] eq "xpix0_vpl"
                && "PD0" in [list [lindex $fields 1] [lindex $fields 3]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "loop_tile: expected one Q5 of pixel 0 in the extracted tile, found [llength $found]"
    }
    set index [lindex $found 0]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    lset lines $index [join [lreplace $fields 2 2 xpix0_vplg]]
    lset lines $start [regsub {^\.subckt ardlam_tile} [lindex $lines $start] {.subckt loop_tile}]
    set injection [list \
        "vinj xpix0_vplg xpix0_vpl dc 0 ac {vac}" \
        "iinj VSS xpix0_vpl dc 0 ac {iac}"]
    set cut [concat [lrange $lines $start [expr {$stop - 1}]] $injection [list [lindex $lines $stop]]]

    # the other cells of the netlist (the VM driver) stay as supplied
    set others [concat [lrange $lines 0 [expr {$start - 1}]] [lrange $lines [expr {$stop + 1}] end]]
    return [join [concat $cut $others] \n]\n
}

# The schematic deck with its own tile replaced by the cut extraction
proc edit_deck {text header netlist root} {
    set edits [list \
        -line {^\.include spice/ardlam_pixel\.spice$} ".include $header\n.include $netlist" \
        -line {^\.include benches/} ".include $root/benches/" \
        -lineanchor {^\.subckt loop_pixel .*?^\.ends loop_tile\n} "" \
        -line {^set v1 = .*$} "set v1 = xtile.xpix0_v1" \
        -line {^set vpl = .*$} "set vpl = xtile.xpix0_vpl" \
        -line {^set inj = .*$} "set inj = v.xtile.vinj"]
    foreach {mode pattern replacement} $edits {
        if {[regsub -all $mode $pattern $text $replacement text] != 1} {
            error "loop_tile: benches/loop.sp does not match '$pattern' exactly once"
        }
    }
    return $text
}

if {[catch {
    global env
    set folder [signoff_dir]
    set root [pwd]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]

    write_file [file join $folder loop_tile.spice] [cut_netlist [read_file $netlist]]
    write_file [file join $folder loop.sp] \
        [edit_deck [read_file [file join $root benches loop.sp]] $header loop_tile.spice $root]

    write_spiceinit $folder

    cd $folder
    run_ngspice loop_tile loop.sp
    cd $root
    puts -nonewline [exec [info nameofexecutable] [file join $root scripts post_loop.tcl]]
} message]} {
    puts stderr $message
    exit 1
}
