# Fits of the leaf-cell characterisations and the model's own measurements

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {}

# straight line through points by least squares
proc model::line_fit {xs ys} {
    measure::CheckSeries line_fit $xs $ys 2
    set count [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "model: line_fit: every abscissa is $mx"
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$my - $slope * $mx}]]
}

# exact quadratic through three points
proc model::quadratic_through {xs ys} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "model: quadratic_through: two abscissae are equal"
    }
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set c [expr {($d12 - $d01) / ($x2 - $x0)}]
    set b [expr {$d01 - $c * ($x0 + $x1)}]
    set a [expr {$y0 - $b * $x0 - $c * $x0 * $x0}]
    return [list $a $b $c]
}

# Amplitude of the component at freq, from samples evenly spaced over
# whole periods. The sums are exact for a sinusoid only then, so a record
# of a fraction of a period is refused.
proc model::lockin {times values freq} {
    measure::CheckSeries lockin $times $values 8
    measure::CheckNumber "lockin frequency" $freq
    if {$freq <= 0} {
        error "model: lockin: frequency $freq is not positive"
    }
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "model: lockin: the times do not rise"
    }
    for {set i 1} {$i < $count} {incr i} {
        set gap [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        if {abs($gap - $step) > 1e-6 * $step} {
            error "model: lockin: samples are not evenly spaced at [lindex $times $i]"
        }
    }
    set periods [expr {$count * $step * $freq}]
    if {$periods < 1 || abs($periods - round($periods)) > 1e-6 * $periods} {
        error "model: lockin: the record holds $periods periods, not a whole number"
    }
    set in_phase 0.0
    set quadrature 0.0
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    foreach t $times v $values {
        set in_phase [expr {$in_phase + $v * sin($omega * $t)}]
        set quadrature [expr {$quadrature + $v * cos($omega * $t)}]
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $count}]
}

# Q1's law from a sweep of delta = V1 - VPL against the current from V1 into
# VPL: the current at zero is the leakage, the slope there sets the scale, and
# the currents 0.1 V either side set the growth above and below VPL.
proc model::q1_law {deltas currents} {
    measure::CheckSeries q1_law $deltas $currents 5
    set leak [measure::interp $deltas $currents 0.0]
    set slope [expr {([measure::interp $deltas $currents 1e-3] - [measure::interp $deltas $currents -1e-3]) / 2e-3}]
    if {$slope <= 0} {
        error "model: q1_law: the current does not rise with V1 at VPL (slope $slope A/V)"
    }
    set up [expr {[measure::interp $deltas $currents 0.1] - $leak}]
    set down [expr {$leak - [measure::interp $deltas $currents -0.1]}]
    if {$up <= 0 || $down <= 0} {
        error "model: q1_law: the current does not grow both ways from VPL ($up A above, $down A below)"
    }

    # I = I0 (exp(d / v_up) - exp(-d / v_down)) + leak, solved by fixed point
    set v_up 0.05
    set v_down 0.05
    for {set pass 0} {$pass < 200} {incr pass} {
        set scale [expr {$slope / (1.0 / $v_up + 1.0 / $v_down)}]
        set up_arg [expr {$up / $scale + exp(-0.1 / $v_down)}]
        set down_arg [expr {$down / $scale + exp(-0.1 / $v_up)}]
        if {$up_arg <= 1 || $down_arg <= 1} {
            error "model: q1_law: the currents 0.1 V from VPL are too small for the slope at VPL"
        }
        set next_up [expr {0.1 / log($up_arg)}]
        set next_down [expr {0.1 / log($down_arg)}]
        set change [expr {abs($next_up - $v_up) + abs($next_down - $v_down)}]
        set v_up $next_up
        set v_down $next_down
        if {$change < 1e-9} {
            break
        }
    }
    if {$change >= 1e-9} {
        error "model: q1_law: the growth slopes did not settle"
    }
    set scale [expr {$slope / (1.0 / $v_up + 1.0 / $v_down)}]
    return [dict create i0 $scale v_up $v_up v_down $v_down leak $leak slope $slope]
}

# Second-order receptor from its AC response: the natural frequency where the
# phase has turned by 90 degrees from its low-frequency value, and the damping
# from the magnitude there, 1 / (2 zeta) of the low-frequency level.
proc model::receptor {freqs mag_db phase_deg} {
    measure::CheckSeries receptor $freqs $mag_db
    measure::CheckSeries receptor $freqs $phase_deg
    set reference [lindex $mag_db 0]
    set turned {}
    set previous [lindex $phase_deg 0]
    foreach value $phase_deg {
        # unwrap
        while {$value - $previous > 180} { set value [expr {$value - 360}] }
        while {$value - $previous < -180} { set value [expr {$value + 360}] }
        lappend turned [expr {$value - [lindex $phase_deg 0]}]
        set previous $value
    }
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set p0 [lindex $turned [expr {$i - 1}]]
        set p1 [lindex $turned $i]
        if {abs($p0) < 90 && abs($p1) >= 90} {
            set level [expr {$p1 > 0 ? 90.0 : -90.0}]
            set f0 [expr {log10([lindex $freqs [expr {$i - 1}]])}]
            set f1 [expr {log10([lindex $freqs $i])}]
            set fn_log [measure::Cross $f0 $p0 $f1 $p1 $level]
            set m0 [lindex $mag_db [expr {$i - 1}]]
            set m1 [lindex $mag_db $i]
            set m [expr {$m0 + ($m1 - $m0) * ($fn_log - $f0) / ($f1 - $f0)}]
            set zeta [expr {0.5 / 10.0 ** (($m - $reference) / 20.0)}]
            return [dict create fn_hz [expr {10.0 ** $fn_log}] zeta $zeta]
        }
    }
    error "model: receptor: the phase never turns by 90 degrees"
}

# Pixel 0's wiring capacitance in the tile's netlist. A hierarchical netlist
# (the schematic) has no wiring, which is a true zero; a flat one that lacks
# the capacitor between V1 and VPL is refused.
proc model::wiring {text} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt\s+ardlam_tile\s}]
    if {$start < 0} {
        error "model: wiring: the netlist has no subcircuit ardlam_tile"
    }
    set stop [lsearch -start $start -regexp $lines {^\.ends}]
    if {$stop < 0} {
        error "model: wiring: ardlam_tile has no .ends"
    }
    set body [lrange $lines $start $stop]
    set wiring [dict create c1 0.0 vpl 0.0 v1 0.0 pd 0.0 pd_v1 0.0 pd_vpl 0.0]
    if {[lsearch -regexp $body {(?i)\mxpix0_v1\M}] < 0} {
        dict set wiring flat 0
        return $wiring
    }
    dict set wiring flat 1

    set found 0
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "model: wiring: cannot read '$line'"
        }
        lassign $fields name a b value
        set a [string tolower $a]
        set b [string tolower $b]
        if {![string is double -strict $value]} {
            error "model: wiring: $name has no plain value ('$value')"
        }
        set pair [lsort [list $a $b]]
        set v1 [expr {"xpix0_v1" in $pair}]
        set vpl [expr {"xpix0_vpl" in $pair}]
        set pd [expr {"pd0" in $pair}]
        if {$v1 && $vpl} {
            dict set wiring c1 [expr {[dict get $wiring c1] + $value}]
            set found 1
        } elseif {$pd && $v1} {
            dict set wiring pd_v1 [expr {[dict get $wiring pd_v1] + $value}]
        } elseif {$pd && $vpl} {
            dict set wiring pd_vpl [expr {[dict get $wiring pd_vpl] + $value}]
        } elseif {$vpl} {
            dict set wiring vpl [expr {[dict get $wiring vpl] + $value}]
        } elseif {$v1} {
            dict set wiring v1 [expr {[dict get $wiring v1] + $value}]
        } elseif {$pd} {
            dict set wiring pd [expr {[dict get $wiring pd] + $value}]
        }
    }
    if {!$found} {
        error "model: wiring: the flat tile has no capacitor between xpix0_v1 and xpix0_vpl"
    }
    return $wiring
}
