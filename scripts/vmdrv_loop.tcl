# Loop gains of the VM driver, cut inside the supplied ardlam_vmdrv

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# The regulator's loop is cut at the OTA input that sees VM (the one
# sg13_lv_pmos with its gate on VM), the servo's at the replica pair's
# source (the sg13_lv_nmos with its drain and gate on one net and its
# source on VM). The moved terminal goes to VMI, and the injection sources
# go between VMI and VM.
proc cut_netlist {text loop} {
    set lines [split $text \n]
    set start [lsearch -regexp -nocase $lines {^\.subckt\s+ardlam_vmdrv\s}]
    if {$start < 0} {
        error "vmdrv_loop: the netlist has no subcircuit ardlam_vmdrv"
    }
    set stop [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    if {$stop < 0} {
        error "vmdrv_loop: ardlam_vmdrv has no .ends"
    }
    set found {}
    for {set index $start} {$index < $stop} {incr index} {
        set fields [regexp -all -inline {\S+} [string tolower [lindex $lines $index]]]
        if {[llength $fields] < 6} {
            continue
        }
        lassign $fields name drain gate source body model
        if {$loop eq "regulator" && $model eq "sg13_lv_pmos" && $gate eq "vm"} {
            lappend found [list $index 2]
        } elseif {$loop eq "servo" && $model eq "sg13_lv_nmos" && $drain eq $gate && $source eq "vm"} {
            lappend found [list $index 3]
        }
    }
    if {[llength $found] != 1} {
        error "vmdrv_loop: expected one device to cut for the $loop loop in ardlam_vmdrv, found [llength $found]"
    }
    lassign [lindex $found 0] index terminal
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    lset lines $index [join [lreplace $fields $terminal $terminal VMI]]
    lset lines $start [regsub -nocase {^\.subckt\s+ardlam_vmdrv} [lindex $lines $start] {.subckt ardlam_vmdrv_cut}]
    set injection [list "vinj VMI VM dc 0 ac 1" "iinj VSS VM dc 0 ac 0"]
    set lines [linsert $lines $stop {*}$injection]
    return [join [lrange $lines $start [expr {$stop + [llength $injection]}]] \n]\n
}

proc edit_deck {text header netlist cut root} {
    set edits [list \
        {^\.include benches/include/ardlam_bench\.spice$} ".include $header\n.include $netlist\n.include $cut\n.include $root/benches/include/ardlam_bench.spice"]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text $replacement text] < 1} {
            error "vmdrv_loop: benches/vmdrv_loop.sp does not match '$pattern'"
        }
    }
    return $text
}

if {[catch {
    set folder [signoff_dir]
    set root [pwd]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set template [read_file [file join $root benches vmdrv_loop.sp]]

    foreach loop {regulator servo} {
        set work [file join $folder $loop]
        file mkdir $work
        write_file [file join $work vmdrv_cut.spice] [cut_netlist [read_file $netlist] $loop]
        write_file [file join $work vmdrv_loop.sp] [edit_deck $template $header $netlist vmdrv_cut.spice $root]
        write_spiceinit $work
        cd $work
        run_ngspice vmdrv_loop vmdrv_loop.sp
        cd $root
    }
    puts -nonewline [exec [info nameofexecutable] [file join $root scripts post_vmdrv_loop.tcl]]
} message]} {
    puts stderr $message
    exit 1
}
