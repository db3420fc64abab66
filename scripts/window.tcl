# VM sweep summary: VM for each setting's corner at 1 nA, and the slow setting's hold at 100 pA

# corners at 1 nA, with C1 of two 7 um units
set targets {slow 120 middle 420 fast 1500}
set c1 150e-15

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

# rows of one background and threshold offset (-1, 0 or 1 sigma step), by rising VM
proc sweep {rows bg sign} {
    set dvts [lsort -real -unique [lmap row $rows {lindex $row 2}]]
    set dvt [lindex $dvts [expr {$sign + 1}]]
    set picked {}
    foreach row $rows {
        if {[lindex $row 1] eq $bg && [lindex $row 2] == $dvt} {
            lappend picked $row
        }
    }
    lsort -real -index 3 $picked
}

# VM at which g_a U_T first falls through the target, interpolated in log g_a
proc vm_at {rows target} {
    set previous {}
    foreach row $rows {
        lassign $row - - - vm - - - ga
        if {$previous ne {} && [lindex $previous 1] >= $target && $ga < $target && $ga > 0} {
            lassign $previous vm0 ga0
            return [expr {$vm0 + ($vm - $vm0) * log($ga0 / $target) / log($ga0 / $ga)}]
        }
        set previous [list $vm $ga]
    }
    return {}
}

# VM at which V1 first leaves VPL by 30 mV, interpolated between the sweep's points
proc vm_held {rows} {
    set previous {}
    foreach row $rows {
        lassign $row - - - vm - - offset
        if {![lindex $row 13]} {
            if {$previous eq {}} {
                return {}
            }
            lassign $previous vm0 offset0
            set offset0 [expr {abs($offset0)}]
            set offset [expr {abs($offset)}]
            return [expr {$vm0 + ($vm - $vm0) * (30.0 - $offset0) / ($offset - $offset0)}]
        }
        set previous [list $vm $offset]
    }
    return [lindex $previous 0]
}

set rows {}
foreach path $argv {
    lappend rows {*}[read_window $path]
}

# every point, as simulated
puts [format "%-15s %-5s %7s %6s %6s %6s %9s %9s %9s %9s %8s %7s %9s %s" \
    corner bg dVt_mV VM_mV VB_mV V1_mV V1-VPL_mV gaUT_pA ids_fA junct_fA gate_fA Q5_fA pair_pA adapted]
foreach row $rows {
    lassign $row corner bg dvt vm vb v1 offset ga ids junction gate q5 pair adapted
    puts [format "%-15s %-5s %7.1f %6.1f %6.1f %6.1f %9.2f %9.4f %9.2f %9.2f %8.2f %7.2f %9.2f %s" \
        $corner $bg $dvt $vm $vb $v1 $offset $ga $ids $junction $gate $q5 $pair [expr {$adapted ? "yes" : "LOST"}]]
}

set groups [dict create]
foreach row $rows {
    dict lappend groups [lindex $row 0] $row
}

# targets as g_a U_T at each corner's temperature
puts ""
puts "settings at 1 nA: [join [lmap {name hz} $targets {format "%s %g Hz" $name $hz}] {, }]"
puts [format "%-15s %7s %7s %7s %7s %7s %9s %9s %s" corner slow_V middle_V fast_V low_V high_V held_V held_w_V verdict]
set pi [expr {acos(-1)}]
dict for {corner group} $groups {
    lassign [split $corner _] process celsius vdd
    set ut [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set high [expr {$vdd - 0.3}]
    set nominal [sweep $group 1n 0]
    set values {}
    set verdict ok
    foreach {name hz} $targets {
        set vm [vm_at $nominal [expr {2 * $pi * $c1 * $hz * $ut * 1e12}]]
        if {$vm eq {}} {
            lappend values "--"
            set verdict "off the sweep"
            continue
        }
        set vm [expr {$vm / 1e3}]
        set vm_$name $vm
        lappend values [format %.3f $vm]
        if {$vm < 0.1 || $vm > $high} {
            set verdict "outside the window"
        } elseif {$vm < 0.13 && $verdict eq "ok"} {
            set verdict "under 30 mV of margin"
        }
    }

    # the slow setting must hold at 100 pA, nominal and with Q1 2.05 sigma weak
    set held [vm_held [sweep $group 100p 0]]
    set held_weak [vm_held [sweep $group 100p 1]]
    foreach value [list $held $held_weak] label {nominal weak} {
        if {[info exists vm_slow] && ($value eq {} || $value / 1e3 < $vm_slow)} {
            append verdict ", slow lost at 100 pA ($label Q1)"
        }
    }
    puts [format "%-15s %7s %7s %7s %7.3f %7.3f %9s %9s %s" $corner {*}$values 0.1 $high \
        [expr {$held eq {} ? "--" : [format %.3f [expr {$held / 1e3}]]}] \
        [expr {$held_weak eq {} ? "--" : [format %.3f [expr {$held_weak / 1e3}]]}] $verdict]
    unset -nocomplain vm_slow vm_middle vm_fast
}
