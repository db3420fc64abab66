# Signal generators and checks shared by the test files

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc near_relative {value expected fraction} {
    return [near $value $expected [expr {abs($expected) * $fraction}]]
}

# Signal generators

# Step at sample step_index, clipped level drooping by droop up to
# release_index, then an exponential recovery with time constant tau
proc recovery {pre clip final tau step_index release_index count dt {droop 0.0}} {
    set times {}
    set values {}
    set span [expr {double($release_index - $step_index - 1)}]
    set release [expr {$clip - $droop}]
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$i * $dt}]
        if {$i <= $step_index} {
            lappend values $pre
        } elseif {$i <= $release_index} {
            lappend values [expr {$clip - $droop * ($i - $step_index - 1) / $span}]
        } else {
            lappend values [expr {$final + ($release - $final) * exp(-($i - $release_index) * $dt / $tau)}]
        }
    }
    return [list $times $values]
}

# As recovery, but after release the values fall past final with time
# constant tau_fast towards final - overshoot, and after twenty of those
# return to final with time constant tau_tail. A negative overshoot turns
# the excursion the other way.
proc overshoot_recovery {pre clip final overshoot tau_fast tau_tail step_index release_index count dt} {
    set times {}
    set values {}
    set target [expr {$final - $overshoot}]
    set turn [expr {$release_index + round(20.0 * $tau_fast / $dt)}]
    set level_at_turn [expr {$target + ($clip - $target) * exp(-($turn - $release_index) * $dt / $tau_fast)}]
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$i * $dt}]
        if {$i <= $step_index} {
            lappend values $pre
        } elseif {$i <= $release_index} {
            lappend values $clip
        } elseif {$i <= $turn} {
            lappend values [expr {$target + ($clip - $target) * exp(-($i - $release_index) * $dt / $tau_fast)}]
        } else {
            lappend values [expr {$final + ($level_at_turn - $final) * exp(-($i - $turn) * $dt / $tau_tail)}]
        }
    }
    return [list $times $values [expr {$turn * $dt}]]
}

proc log_sweep {start stop per_decade} {
    set freqs {}
    set count [expr {round(log10($stop / $start) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$start * 10.0 ** (double($i) / $per_decade)}]
    }
    return $freqs
}

# First-order high-pass s/(s + wc)
proc highpass_db {freqs fc} {
    set mags {}
    foreach f $freqs {
        set x [expr {$f / $fc}]
        lappend mags [expr {20.0 * log10($x / sqrt(1.0 + $x * $x))}]
    }
    return $mags
}

# Lead-lag from a flat floor to a plateau ratio times higher, then a
# second-order roll-off with quality factor q
proc bandpass_db {freqs fp ratio fn q} {
    set fz [expr {$fp / $ratio}]
    set mags {}
    foreach f $freqs {
        set lead [expr {(1.0 + ($f / $fz) ** 2) / (1.0 + ($f / $fp) ** 2)}]
        set x [expr {$f / $fn}]
        set resonance [expr {1.0 / ((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
        lappend mags [expr {10.0 * log10($lead * $resonance)}]
    }
    return $mags
}

# Loop gain a0 over a product of real poles, magnitude and phase
proc loop_db {f a0 poles} {
    set power [expr {$a0 * $a0}]
    foreach p $poles {
        set power [expr {$power / (1.0 + ($f / $p) ** 2)}]
    }
    return [expr {10.0 * log10($power)}]
}

proc loop_deg {f poles} {
    set phase 0.0
    foreach p $poles {
        set phase [expr {$phase - atan($f / $p) * 180.0 / acos(-1.0)}]
    }
    return $phase
}

proc loop_sweep {freqs a0 poles} {
    set mags {}
    set phases {}
    foreach f $freqs {
        lappend mags [loop_db $f $a0 $poles]
        lappend phases [loop_deg $f $poles]
    }
    return [list $mags $phases]
}

# Root of a monotonic function between low and high, in log frequency
proc bisect {command low high} {
    set sign_low [expr {[{*}$command $low] > 0}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {([{*}$command $middle] > 0) == $sign_low} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc wrap_phase {phases} {
    set wrapped {}
    foreach p $phases {
        lappend wrapped [expr {$p - 360.0 * ceil(($p - 180.0) / 360.0)}]
    }
    return $wrapped
}

proc write_table {path names columns} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        set fields {}
        foreach column $columns {
            lappend fields [format %.9e [lindex $column $index]]
        }
        puts $channel [join $fields "  "]
    }
    close $channel
}
