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
    set wiring [dict create c1 0.0 vpl 0.0 v1 0.0 pd 0.0 pd_v1 0.0 pd_vpl 0.0 vb_v1 0.0 vb 0.0]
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
        set vb [expr {"xpix0_xadapt_vb" in $pair}]
        if {$v1 && $vpl} {
            dict set wiring c1 [expr {[dict get $wiring c1] + $value}]
            set found 1
        } elseif {$pd && $v1} {
            dict set wiring pd_v1 [expr {[dict get $wiring pd_v1] + $value}]
        } elseif {$pd && $vpl} {
            dict set wiring pd_vpl [expr {[dict get $wiring pd_vpl] + $value}]
        } elseif {$vb && $v1} {
            dict set wiring vb_v1 [expr {[dict get $wiring vb_v1] + $value}]
        } elseif {$vpl} {
            dict set wiring vpl [expr {[dict get $wiring vpl] + $value}]
        } elseif {$vb} {
            dict set wiring vb [expr {[dict get $wiring vb] + $value}]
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

# EKV interpolation from weak to strong inversion, ln^2(1 + e^(x/2)), its
# slope and its inverse
proc model::ekv {x} {
    if {$x > 80.0} {
        return [expr {0.25 * $x * $x}]
    }
    set lift [expr {log(1.0 + exp(0.5 * $x))}]
    return [expr {$lift * $lift}]
}

proc model::ekv_slope {x} {
    if {$x > 80.0} {
        return [expr {0.5 * $x}]
    }
    set rise [expr {exp(0.5 * $x)}]
    return [expr {log(1.0 + $rise) * $rise / (1.0 + $rise)}]
}

proc model::ekv_level {level} {
    measure::CheckNumber "ekv_level level" $level
    if {$level <= 0} {
        error "model: ekv_level: level $level is not positive"
    }
    return [expr {2.0 * log(exp(sqrt($level)) - 1.0)}]
}

# Minimum of the command prefix cost over low to high by golden section. A
# minimum at either bound means the range was wrong, so it fails.
proc model::golden {cost low high {passes 60}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    for {set pass 0} {$pass < $passes} {incr pass} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[{*}$cost $c] < [{*}$cost $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    set best [expr {($a + $b) / 2.0}]
    set margin [expr {1e-3 * ($high - $low)}]
    if {$best - $low < $margin || $high - $best < $margin} {
        error "model: golden: the minimum lies at the bound of $low to $high"
    }
    return $best
}

# Least squares of values on the columns (lists of equal length) with an
# intercept; returns the intercept, then a coefficient for each column
proc model::regress {columns values} {
    set count [llength $values]
    set size [expr {[llength $columns] + 1}]
    foreach column $columns {
        measure::CheckSeries regress $column $values $size
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    for {set n 0} {$n < $count} {incr n} {
        set row [list 1.0]
        foreach column $columns {
            lappend row [lindex $column $n]
        }
        lappend row [lindex $values $n]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [Solve m $size]
}

# Gaussian elimination with partial pivoting on the augmented array m
proc model::Solve {name size} {
    upvar 1 $name m
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {$m($pivot,$k) == 0} {
            error "model: the system is singular"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set x {}
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $x [expr {$j - $i - 1}]]}]
        }
        set x [linsert $x 0 [expr {$sum / $m($i,$i)}]]
    }
    return $x
}

# I = I_S ekv(c0 + c1 x1 + ...) through the points: a golden search over
# ln I_S between the bounds, with the exponent's coefficients by least
# squares at each I_S. Returns i_s, coefficients and the rms error of ln I.
proc model::ekv_fit {columns currents low high} {
    foreach current $currents {
        if {$current <= 0} {
            error "model: ekv_fit: current $current is not positive"
        }
    }
    set best [golden [list model::EkvCost $columns $currents] [expr {log($low)}] [expr {log($high)}]]
    set i_s [expr {exp($best)}]
    set coefficients [EkvCoefficients $columns $currents $i_s]
    return [dict create i_s $i_s coefficients $coefficients \
        rms [expr {sqrt([EkvCost $columns $currents $best] / [llength $currents])}]]
}

proc model::EkvCoefficients {columns currents i_s} {
    set levels {}
    foreach current $currents {
        lappend levels [ekv_level [expr {$current / $i_s}]]
    }
    return [regress $columns $levels]
}

proc model::EkvCost {columns currents log_is} {
    set i_s [expr {exp($log_is)}]
    set coefficients [EkvCoefficients $columns $currents $i_s]
    set cost 0.0
    for {set n 0} {$n < [llength $currents]} {incr n} {
        set x [lindex $coefficients 0]
        set k 1
        foreach column $columns {
            set x [expr {$x + [lindex $coefficients $k] * [lindex $column $n]}]
            incr k
        }
        set cost [expr {$cost + (log($i_s * [ekv $x]) - log([lindex $currents $n])) ** 2}]
    }
    return $cost
}

# Q1 at VPL in one sweep of V1: the current there is the leakage, its slope
# the conductance, and VB the pair's rest
proc model::sweep_rest {deltas currents vbs} {
    measure::CheckSeries sweep_rest $deltas $currents 5
    measure::CheckSeries sweep_rest $deltas $vbs 5
    set leak [measure::interp $deltas $currents 0.0]
    set slope [expr {([measure::interp $deltas $currents 1e-3] - [measure::interp $deltas $currents -1e-3]) / 2e-3}]
    if {$slope <= 0} {
        error "model: sweep_rest: the current does not rise with V1 at VPL (slope $slope A/V)"
    }
    return [dict create g $slope leak $leak vb [measure::interp $deltas $vbs 0.0]]
}

# Q1's gate slope V_G from its conductance at VPL against the pair's rest
# over the settings, one background to a group: ln g = c_group - vb / V_G
proc model::gate_slope {groups vbs conductances} {
    set names [lsort -unique $groups]
    if {[llength $names] < 1 || [llength $vbs] < [llength $names] + 1} {
        error "model: gate_slope: too few sweeps for [llength $names] backgrounds"
    }
    set columns {}
    foreach name [lrange $names 1 end] {
        set indicator {}
        foreach group $groups {
            lappend indicator [expr {$group eq $name ? 1.0 : 0.0}]
        }
        lappend columns $indicator
    }
    lappend columns $vbs
    set logs {}
    foreach g $conductances {
        lappend logs [expr {log($g)}]
    }
    set slope [lindex [regress $columns $logs] end]
    if {$slope >= 0} {
        error "model: gate_slope: the conductance does not fall as VB rises"
    }
    return [expr {-1.0 / $slope}]
}

# Growth of Q1's current with V1 - VPL at a fixed gate: the sweep's current
# less the leakage, scaled back to VB at rest with V_G, over the conductance,
# is U (e^(d / U_F) - e^(-d / U_R)) with 1 / U = 1 / U_F + 1 / U_R. U_F comes
# from d = +0.1 V and U_R from -0.3 V, where the reverse current has all but
# stopped growing.
proc model::q1_growth {deltas currents vbs rest v_g} {
    measure::CheckSeries q1_growth $deltas $currents 5
    set g [dict get $rest g]
    set scaled {}
    foreach delta $deltas current $currents vb $vbs {
        lappend scaled [expr {($current - [dict get $rest leak]) * exp(($vb - [dict get $rest vb]) / $v_g) / $g}]
    }
    set up [measure::interp $deltas $scaled 0.1]
    set down [expr {-[measure::interp $deltas $scaled -0.3]}]
    if {$up <= 0 || $down <= 0} {
        error "model: q1_growth: the current does not grow both ways from VPL"
    }
    set u_f 0.03
    set u_r 1.0
    for {set pass 0} {$pass < 500} {incr pass} {
        set unit [expr {1.0 / (1.0 / $u_f + 1.0 / $u_r)}]
        set up_arg [expr {$up / $unit + exp(-0.1 / $u_r)}]
        set down_arg [expr {$down / $unit + exp(-0.3 / $u_f)}]
        if {$up_arg <= 1 || $down_arg <= 1} {
            error "model: q1_growth: the currents 0.1 V above and 0.3 V below VPL are too small for the slope at VPL"
        }
        set next_f [expr {0.1 / log($up_arg)}]
        set next_r [expr {0.3 / log($down_arg)}]
        set change [expr {abs($next_f - $u_f) / $u_f + abs($next_r - $u_r) / $u_r}]
        set u_f $next_f
        set u_r $next_r
        if {$change < 1e-10} {
            return [dict create u_f $u_f u_r $u_r]
        }
    }
    error "model: q1_growth: the growth slopes did not settle"
}

# Q1's current from V1 into VPL for the model's law: conductance g at VPL,
# gate at rest vb_rest, then EKV from the adapted level up
proc model::q1_current {law g delta vb vb_rest} {
    dict with law {
        set unit [expr {1.0 / (1.0 / $u_f + 1.0 / $u_r)}]
        set xa [expr {log($g * $unit / $i_s)}]
        set shift [expr {($vb - $vb_rest) / $v_g}]
        set scale [expr {$g * $unit / [model::ekv_slope $xa]}]
        return [expr {$scale * ([model::ekv [expr {$xa + $delta / $u_f - $shift}]]
            - [model::ekv [expr {$xa - $delta / $u_r - $shift}]])}]
    }
}

# Q1's specific current, where its law bends into strong inversion, from the
# sweeps' points 0.25 V to 0.6 V either side of VPL. Each sweep is a dict of
# deltas, currents (less the leakage), vbs, and its rest.
proc model::q1_specific {sweeps law} {
    set best [golden [list model::Q1Cost $sweeps $law] [expr {log(1e-10)}] [expr {log(1e-2)}]]
    return [expr {exp($best)}]
}

proc model::Q1Cost {sweeps law log_is} {
    dict set law i_s [expr {exp($log_is)}]
    set cost 0.0
    foreach sweep $sweeps {
        set rest [dict get $sweep rest]
        foreach delta [dict get $sweep deltas] current [dict get $sweep currents] vb [dict get $sweep vbs] {
            if {abs($delta) < 0.25 || abs($delta) > 0.6} {
                continue
            }
            set model [q1_current $law [dict get $rest g] $delta $vb [dict get $rest vb]]
            set cost [expr {$cost + (log(abs($model)) - log(abs($current))) ** 2}]
        }
    }
    return $cost
}

# CC and VB's capacitance to ground from VB's response to V1. Far above the
# pair's pole VB follows V1 by CC over the total, and the pole sits where the
# response's square is halfway between its low and its high end; the pair's
# conductance g_total there gives the total.
proc model::gate_caps {freqs mags g_total} {
    measure::CheckSeries gate_caps $freqs $mags 8
    set logs [measure::Log10List gate_caps $freqs]
    set low [lindex $mags 0]
    set high [measure::interp $logs $mags 7.0]
    if {$high <= $low} {
        error "model: gate_caps: VB follows V1 no closer at 10 MHz ($high) than at [lindex $freqs 0] Hz ($low)"
    }
    set half [expr {sqrt(($low * $low + $high * $high) / 2.0)}]
    set f_half {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [lindex $mags [expr {$i - 1}]]
        set m1 [lindex $mags $i]
        if {$m0 < $half && $m1 >= $half} {
            set f_half [expr {10.0 ** [measure::Cross [lindex $logs [expr {$i - 1}]] $m0 [lindex $logs $i] $m1 $half]}]
            break
        }
    }
    if {$f_half eq "" || $f_half >= 1e7} {
        error "model: gate_caps: the response never rises halfway below 10 MHz"
    }
    set total [expr {$g_total / (2.0 * acos(-1.0) * $f_half)}]
    return [dict create cc [expr {$high * $total}] c_vb [expr {(1.0 - $high) * $total}] f_half $f_half]
}

# The model's small-signal conductances at an adapted point: photocurrent
# current, V1 and VPL at v1, PD at pd, VM at vm
proc model::small_signal {params current v1 pd vm} {
    dict with params {
        set thermal [expr {8.617333262e-5 * ($TEMP + 273.15)}]
        set x5 [model::ekv_level [expr {$current / $I_S5}]]
        set g5 [expr {$I_S5 * [model::ekv_slope $x5] / $S5}]
        set gs5 [expr {$I_S5 * [model::ekv_slope $x5] / $U5}]

        set x2 [expr {[model::ekv_level [expr {$I_AMP / $I_S2}]] + ($pd - $PD_1N) / $U2}]
        set f2 [expr {$I_AMP / $I_S2}]
        set e6 [expr {exp(-($VDD - $v1) / $U6)}]
        set e2 [expr {exp(-$v1 / $thermal)}]
        set early6 [expr {1.0 - ($v1 - $VPL_1N) / $VE6}]
        set early2 [expr {1.0 + ($v1 - $VPL_1N) / $VE2}]
        set gm2 [expr {$I_AMP * [model::ekv_slope $x2] / $f2 / $U2 * $early2 * (1.0 - $e2)}]
        set go [expr {$I_AMP * ((1.0 - $e6) / $VE6 + $early6 * $e6 / $U6)
            + $I_AMP * [model::ekv $x2] / $f2 * ((1.0 - $e2) / $VE2 + $early2 * $e2 / $thermal)}]

        set vb [model::pair_rest $params $v1 $vm]
        set x4 [expr {($v1 - $VT4) / $U4G - $vb / $U4S}]
        set i3 [expr {$I3_REF * exp(($vb - $VB_REF) / $U3 - ($vm - $VM_REF) / $U3M)}]
        set g4m [expr {$I_S4 * [model::ekv_slope $x4] / $U4G}]
        set g_total [expr {$I_S4 * [model::ekv_slope $x4] / $U4S + $i3 / $U3}]

        set shift [expr {$vm - $VM_REF}]
        set g1 [expr {$G_REF * exp(($K_VPL + $K_VPL_VM * $shift) * ($v1 - $VPL_1N) + $K_VM * $shift
            + $K_VM2 * $shift ** 2)}]
    }
    return [dict create g5 $g5 gs5 $gs5 gm2 $gm2 go $go g4m $g4m g_total $g_total g1 $g1 vb $vb]
}

# VB where the pair balances with V1 at v1, by Newton from VB_REF
proc model::pair_rest {params v1 vm} {
    dict with params {
        set vb $VB_REF
        for {set pass 0} {$pass < 60} {incr pass} {
            set x4 [expr {($v1 - $VT4) / $U4G - $vb / $U4S}]
            set pull [expr {$I3_REF * exp(($vb - $VB_REF) / $U3 - ($vm - $VM_REF) / $U3M)}]
            set gain [expr {$pull / $U3 + $I_S4 * [model::ekv_slope $x4] / $U4S}]
            set change [expr {($I_S4 * [model::ekv $x4] - $pull) / $gain}]
            set vb [expr {$vb + max(-0.1, min(0.1, $change))}]
            if {abs($change) < 1e-12} {
                return $vb
            }
        }
    }
    error "model: pair_rest: the pair does not balance at V1 = $v1 V"
}

# The model's response of V1 to the photocurrent in the receptor deck's
# set-up (Q1 to a held VPL, no high-pass loop), as magnitude in dB and phase
proc model::receptor_response {params caps conductances freqs} {
    dict with params {}
    dict with caps {}
    dict with conductances {}
    set c(0,0) [expr {$c_pd + $c_m}]
    set c(0,1) [expr {-$c_m}]
    set c(1,0) [expr {-$c_m}]
    set c(1,1) [expr {$c_v1 + $c_m + $C1 + $cc}]
    set c(1,2) [expr {-$C1}]
    set c(1,3) [expr {-$cc}]
    set c(2,1) [expr {-$C1}]
    set c(2,2) $CT
    set c(3,1) [expr {-$cc}]
    set c(3,3) [expr {$cc + $c_vb}]
    set j(0,0) [expr {-$gs5}]
    set j(0,2) $g5
    set j(1,0) [expr {-$gm2}]
    set j(1,1) [expr {-$go - $g1}]
    set j(3,1) $g4m
    set j(3,3) [expr {-$g_total}]
    set mags {}
    set phases {}
    foreach f $freqs {
        set w [expr {2.0 * acos(-1.0) * $f}]
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                set re [expr {[info exists j($row,$column)] ? -$j($row,$column) : 0.0}]
                set im [expr {[info exists c($row,$column)] ? $w * $c($row,$column) : 0.0}]
                set m($row,$column) [list $re $im]
            }
            set m($row,4) [list [expr {$row == 0 ? -1.0 : 0.0}] 0.0]
        }
        lassign [lindex [ComplexSolve m 4] 1] re im
        lappend mags [expr {10.0 * log10($re * $re + $im * $im)}]
        lappend phases [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    }
    return [list $mags $phases]
}

# Gaussian elimination with partial pivoting on an augmented array of
# complex numbers, each a list of real and imaginary part
proc model::ComplexSolve {name size} {
    upvar 1 $name m
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {[CAbs $m($i,$k)] > [CAbs $m($pivot,$k)]} {
                set pivot $i
            }
        }
        if {[CAbs $m($pivot,$k)] == 0} {
            error "model: the complex system is singular"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [CDiv $m($i,$k) $m($k,$k)]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [CSub $m($i,$j) [CMul $factor $m($k,$j)]]
            }
        }
    }
    set x {}
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [CSub $sum [CMul $m($i,$j) [lindex $x [expr {$j - $i - 1}]]]]
        }
        set x [linsert $x 0 [CDiv $sum $m($i,$i)]]
    }
    return $x
}

proc model::CAbs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc model::CSub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc model::CMul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::CDiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# C_PD, C_V1 and Q2's gate-to-drain C_M, so that the model's receptor has the
# transistors' natural frequency and damping at 1 nA and their damping at
# 10 nA. The damping's rise towards both ends of the range tells the PD
# node's share from V1's, and the Miller term sets how far the high end rises.
# targets is a dict of fn_1n, zeta_1n and zeta_10n; conductances one dict for
# 1n and one for 10n.
proc model::node_caps {params caps targets conductances freqs} {
    set unknowns [list [expr {log(200e-15)}] [expr {log(40e-15)}] [expr {log(2e-15)}]]
    for {set pass 0} {$pass < 40} {incr pass} {
        set residual [NodeResidual $params $caps $targets $conductances $freqs $unknowns]
        if {max(abs([lindex $residual 0]), abs([lindex $residual 1]), abs([lindex $residual 2])) < 1e-7} {
            lassign $unknowns c_pd c_v1 c_m
            return [dict create c_pd [expr {exp($c_pd)}] c_v1 [expr {exp($c_v1)}] c_m [expr {exp($c_m)}]]
        }
        for {set k 0} {$k < 3} {incr k} {
            set moved [lreplace $unknowns $k $k [expr {[lindex $unknowns $k] + 1e-4}]]
            set shifted [NodeResidual $params $caps $targets $conductances $freqs $moved]
            for {set i 0} {$i < 3} {incr i} {
                set m($i,$k) [expr {([lindex $shifted $i] - [lindex $residual $i]) / 1e-4}]
            }
        }
        for {set i 0} {$i < 3} {incr i} {
            set m($i,3) [expr {-[lindex $residual $i]}]
        }
        set change [Solve m 3]
        set next {}
        foreach value $unknowns step $change {
            lappend next [expr {$value + max(-0.5, min(0.5, $step))}]
        }
        set unknowns $next
    }
    error "model: node_caps: the receptor's capacitances did not settle"
}

proc model::NodeResidual {params caps targets conductances freqs unknowns} {
    lassign $unknowns c_pd c_v1 c_m
    dict set caps c_pd [expr {exp($c_pd)}]
    dict set caps c_v1 [expr {exp($c_v1)}]
    dict set caps c_m [expr {exp($c_m)}]
    lassign [receptor_response $params $caps [dict get $conductances 1n] $freqs] mags phases
    set at_1n [receptor $freqs $mags $phases]
    lassign [receptor_response $params $caps [dict get $conductances 10n] $freqs] mags phases
    set at_10n [receptor $freqs $mags $phases]
    return [list [expr {log([dict get $at_1n fn_hz] / [dict get $targets fn_1n])}] \
        [expr {log([dict get $at_1n zeta] / [dict get $targets zeta_1n])}] \
        [expr {log([dict get $at_10n zeta] / [dict get $targets zeta_10n])}]]
}

# Q6 as the amplifier's load: its current at the adapted V1, its Early
# voltage there, and the knee U6 where it leaves saturation 0.12 V below VDD
proc model::load_law {v1s currents v1_ref vdd} {
    measure::CheckSeries load_law $v1s $currents 5
    set current [measure::interp $v1s $currents $v1_ref]
    set slope [expr {([measure::interp $v1s $currents [expr {$v1_ref + 0.05}]]
        - [measure::interp $v1s $currents [expr {$v1_ref - 0.05}]]) / 0.1}]
    if {$current <= 0 || $slope >= 0} {
        error "model: load_law: the load's current $current A does not fall as V1 rises"
    }
    set early [expr {-$current / $slope}]
    set near [expr {$vdd - 0.12}]
    set share [expr {[measure::interp $v1s $currents $near] / ($current * (1.0 - ($near - $v1_ref) / $early))}]
    if {$share <= 0 || $share >= 1} {
        error "model: load_law: the load has no knee below VDD ($share of its current 0.12 V below)"
    }
    return [dict create current $current early $early knee [expr {-0.12 / log(1.0 - $share)}]]
}

# Early voltage of a current rising with its drain at x0: the current over its slope
proc model::early_voltage {xs currents x0} {
    set current [measure::interp $xs $currents $x0]
    set slope [expr {([measure::interp $xs $currents [expr {$x0 + 0.05}]]
        - [measure::interp $xs $currents [expr {$x0 - 0.05}]]) / 0.1}]
    if {$current <= 0 || $slope <= 0} {
        error "model: early_voltage: the current $current A does not rise with its drain"
    }
    return [expr {$current / $slope}]
}

# The pair from the law sweeps, on every point between 1 pA and 1 uA: Q3's
# exponential law in VB and VM about the reference point, and Q4's EKV law
# in V1 and VB
proc model::pair_fit {v1s vbs vms currents vb_ref vm_ref} {
    set kept_v1 {}
    set kept_vb {}
    set kept_vm {}
    set kept {}
    set logs {}
    foreach v1 $v1s vb $vbs vm $vms current $currents {
        if {$current > 1e-12 && $current < 1e-6} {
            lappend kept_v1 $v1
            lappend kept_vb $vb
            lappend kept_vm $vm
            lappend kept $current
            lappend logs [expr {log($current)}]
        }
    }
    if {[llength $kept] < 20} {
        error "model: pair_fit: only [llength $kept] points between 1 pA and 1 uA"
    }
    lassign [regress [list $kept_vb $kept_vm] $logs] c0 c_vb c_vm
    if {$c_vb <= 0 || $c_vm >= 0} {
        error "model: pair_fit: Q3's current does not rise with VB and fall with VM"
    }
    set q4 [ekv_fit [list $kept_v1 $kept_vb] $kept 1e-12 1e-4]
    lassign [dict get $q4 coefficients] k0 k_v1 k_vb
    if {$k_v1 <= 0 || $k_vb >= 0} {
        error "model: pair_fit: Q4's current does not rise with V1 and fall with VB"
    }
    return [dict create I3_REF [expr {exp($c0 + $c_vb * $vb_ref + $c_vm * $vm_ref)}] \
        U3 [expr {1.0 / $c_vb}] U3M [expr {-1.0 / $c_vm}] \
        I_S4 [dict get $q4 i_s] VT4 [expr {-$k0 / $k_v1}] U4G [expr {1.0 / $k_v1}] U4S [expr {-1.0 / $k_vb}] \
        q4_rms [dict get $q4 rms]]
}

# Figures of one step record: V1's level just before the step at t_step, its
# extreme after it in the edge's direction (up or down), and the times after
# the step from which OUT and V1 stay within tolerance of their last samples.
# The record must reach t_stop, and must have stayed settled over its last
# quarter, which OUT may cross by a fifth of the tolerance at most.
proc model::step_figures {times v1s outs t_step t_stop edge tolerance} {
    measure::CheckSeries step_figures $times $v1s 8
    measure::CheckSeries step_figures $times $outs 8
    if {$edge ni {up down}} {
        error "model: step_figures: edge must be up or down, got '$edge'"
    }
    set previous -Inf
    foreach t $times {
        if {$t <= $previous} {
            error "model: step_figures: the times do not rise at $t"
        }
        set previous $t
    }
    set t_end [lindex $times end]
    if {$t_end < $t_stop * (1.0 - 1e-9)} {
        error "model: step_figures: the record ends at $t_end s, before its stop time $t_stop s"
    }
    set before [lsearch -real -bisect $times $t_step]
    if {$before < 0 || $before >= [llength $times] - 1} {
        error "model: step_figures: no samples on both sides of the step at $t_step s"
    }
    set pre [lindex $v1s $before]
    set after [lrange $v1s [expr {$before + 1}] end]
    set high [tcl::mathfunc::max {*}$after]
    set low [tcl::mathfunc::min {*}$after]
    if {$edge eq "up"} {
        set extreme $high
        set wrong [expr {$pre - $low}]
    } else {
        set extreme $low
        set wrong [expr {$high - $pre}]
    }
    set excursion [expr {$extreme - $pre}]
    if {($edge eq "up" && $excursion <= 0) || ($edge eq "down" && $excursion >= 0) || abs($excursion) <= $wrong} {
        error "model: step_figures: V1 swings further against the $edge step than with it"
    }

    set quarter [expr {$t_end - 0.25 * ($t_end - $t_step)}]
    set tail {}
    foreach t $times out $outs {
        if {$t >= $quarter} {
            lappend tail $out
        }
    }
    set drift [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    if {$drift > 0.2 * $tolerance} {
        error "model: step_figures: OUT still moves by [format %.3g $drift] V over the record's last quarter"
    }
    set settle_out [measure::settle_time $times $outs [lindex $outs end] $tolerance]
    set settle_v1 [measure::settle_time $times $v1s [lindex $v1s end] $tolerance]
    if {max($settle_out, $settle_v1) > $quarter} {
        error "model: step_figures: the record settles only in its last quarter"
    }
    if {$settle_out <= $t_step || $settle_v1 <= $t_step} {
        error "model: step_figures: the step never leaves the band of $tolerance V"
    }
    return [dict create pre $pre peak $extreme excursion $excursion \
        settle_out [expr {$settle_out - $t_step}] settle_v1 [expr {$settle_v1 - $t_step}]]
}

# Peak error in percent of the excursions, the model's against the transistors'
proc model::peak_error {model pixel} {
    measure::CheckNumber "peak_error model excursion" $model
    measure::CheckNumber "peak_error transistor excursion" $pixel
    if {$pixel == 0 || $model * $pixel <= 0} {
        error "model: peak_error: the excursions $model V and $pixel V do not share a sign"
    }
    return [expr {100.0 * abs($model / $pixel - 1.0)}]
}

# Largest time step of a record between from and to, which the record must span
proc model::largest_step {times from to} {
    measure::CheckSeries largest_step $times $times 2
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "model: largest_step: the record does not span $from s to $to s"
    }
    set largest 0.0
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t > $from && $previous < $to} {
            set largest [expr {max($largest, $t - $previous)}]
        }
        set previous $t
    }
    return $largest
}
