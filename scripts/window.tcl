# Summary of the VM sweep: the slowest setting that holds the adapted state

proc read_window {path} {
    if {![file isfile $path]} {
        error "window: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "corner" || [llength $header] != 14} {
        error "window: $path has no header line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 14} {
            error "window: $path line $number: expected 14 fields, got '$line'"
        }
        foreach value [lrange $line 2 end] {
            if {![string is double -strict $value]} {
                error "window: $path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "window: $path has no rows"
    }
    return $rows
}

set rows {}
foreach path $argv {
    lappend rows {*}[read_window $path]
}

# every point, as simulated
puts [format "%-11s %-5s %7s %6s %6s %6s %6s %8s %9s %9s %9s %8s %7s %s" \
    corner bg dVt_mV im_uA VM_mV VB_mV V1_mV V1-VPL_mV gaUT_pA ids_fA junct_fA gate_fA Q5_fA adapted]
foreach row $rows {
    lassign $row corner bg dvt im vm vb v1 offset ga ids junction gate q5 adapted
    puts [format "%-11s %-5s %7.1f %6.2f %6.1f %6.1f %6.1f %8.2f %9.4f %9.2f %9.2f %8.2f %7.2f %s" \
        $corner $bg $dvt $im $vm $vb $v1 $offset $ga $ids $junction $gate $q5 [expr {$adapted ? "yes" : "LOST"}]]
}

# largest generator current at which every threshold offset stays adapted
puts ""
puts [format "%-11s %-5s %s" corner bg "slowest adapted im_uA (dVt -2.05, 0, +2.05 sigma)"]
set groups [dict create]
foreach row $rows {
    lassign $row corner bg dvt im
    dict lappend groups "$corner $bg" $row
}
dict for {key group} $groups {
    set best {}
    foreach sign {0 1 2} {
        set dvts [lsort -real -unique [lmap row $group {lindex $row 2}]]
        set target [lindex $dvts $sign]
        set largest none
        foreach row [lsort -real -index 3 $group] {
            if {[lindex $row 2] != $target} {
                continue
            }
            if {![lindex $row 13]} {
                break
            }
            set largest [lindex $row 3]
        }
        lappend best $largest
    }
    puts [format "%-11s %-5s %s" {*}$key [join $best {, }]]
}
