# Tests of the model bench's fits, lock-in and step figures, and of the model in Icarus

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts model_run.tcl]
source [file join $root scripts model_defaults.tcl]
source [file join $here helpers.tcl]

proc sine_record {amplitude offset freq phase periods per_period} {
    set count [expr {$periods * $per_period}]
    set dt [expr {1.0 / $freq / $per_period}]
    set times {}
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        set t [expr {1e-3 + $i * $dt}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2.0 * $::pi * $freq * $t + $phase)}]
    }
    return [list $times $values]
}

# second-order low-pass on a 40-per-decade grid, magnitude in dB and phase
proc second_order {fn zeta gain_db phase0} {
    set freqs {}
    set mags {}
    set phases {}
    for {set k 40} {$k <= 280} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        set x [expr {$f / $fn}]
        set re [expr {1.0 - $x * $x}]
        set im [expr {-2.0 * $zeta * $x}]
        lappend freqs $f
        lappend mags [expr {$gain_db - 10.0 * log10($re * $re + $im * $im)}]
        lappend phases [expr {$phase0 + atan2($im, $re) * 180.0 / $::pi}]
    }
    return [list $freqs $mags $phases]
}

proc dict_near {values expected fraction} {
    set result {}
    foreach {key value} $expected {
        lappend result [near_relative [dict get $values $key] $value $fraction]
    }
    return $result
}

# Lock-in

test lockin-1 {amplitude of a sine with an offset, over whole periods} -body {
    lassign [sine_record 0.3 0.5 1000.0 0.7 3 64] times values
    near [model::lockin $times $values 1000.0] 0.3 1e-9
} -result ok

test lockin-2 {twice the amplitude reads twice} -body {
    lassign [sine_record 0.6 0.5 250.0 -1.2 2 128] times values
    near [model::lockin $times $values 250.0] 0.6 1e-9
} -result ok

test lockin-3 {a record of a fraction of a period fails} -body {
    lassign [sine_record 0.3 0.5 1000.0 0.0 3 64] times values
    model::lockin [lrange $times 0 end-10] [lrange $values 0 end-10] 1000.0
} -returnCodes error -match glob -result {*not a whole number*}

test lockin-4 {uneven samples fail} -body {
    lassign [sine_record 0.3 0.5 1000.0 0.0 3 64] times values
    lset times 5 [expr {[lindex $times 5] + 1e-6}]
    model::lockin $times $values 1000.0
} -returnCodes error -match glob -result {*not evenly spaced*}

test lockin-5 {a garbled sample fails} -body {
    lassign [sine_record 0.3 0.5 1000.0 0.0 3 64] times values
    lset values 7 0.5x
    model::lockin $times $values 1000.0
} -returnCodes error -match glob -result {*non-numeric sample*}

# EKV law and the general fits

test ekv-1 {the inverse undoes the law in weak and strong inversion} -body {
    list [near [model::ekv_level [model::ekv -12.0]] -12.0 1e-6] [near [model::ekv_level [model::ekv 9.0]] 9.0 1e-9] \
        [near [model::ekv -30.0] [expr {exp(-30.0)}] 1e-18] [near [model::ekv 20.0] 100.0 1e-3]
} -result {ok ok ok ok}

test ekv-2 {the slope is the law's derivative} -body {
    set result {}
    foreach x {-8.0 0.5 6.0} {
        set numeric [expr {([model::ekv [expr {$x + 1e-6}]] - [model::ekv [expr {$x - 1e-6}]]) / 2e-6}]
        lappend result [near_relative [model::ekv_slope $x] $numeric 1e-6]
    }
    set result
} -result {ok ok ok}

test ekv-3 {the inverse of a level of zero fails} -body {
    model::ekv_level 0.0
} -returnCodes error -match glob -result {*not positive}

test fit-1 {line through points} -body {
    set fit [model::line_fit {0 1 2 3} {1.0 3.0 5.0 7.0}]
    list [near [dict get $fit slope] 2.0 1e-12] [near [dict get $fit intercept] 1.0 1e-12]
} -result {ok ok}

test fit-2 {quadratic through three points} -body {
    lassign [model::quadratic_through {-1.0 0.5 2.0} {6.0 0.75 9.0}] a b c
    list [near $a 1.0 1e-12] [near $b -2.0 1e-12] [near $c 3.0 1e-12]
} -result {ok ok ok}

test fit-3 {least squares on two columns recovers a plane} -body {
    set xs {0 1 2 3 4 5}
    set zs {1 -1 2 0 3 -2}
    set values {}
    foreach x $xs z $zs {
        lappend values [expr {0.5 + 2.0 * $x - 3.0 * $z}]
    }
    lassign [model::regress [list $xs $zs] $values] c0 c1 c2
    list [near $c0 0.5 1e-9] [near $c1 2.0 1e-9] [near $c2 -3.0 1e-9]
} -result {ok ok ok}

test fit-4 {least squares with fewer points than unknowns fails} -body {
    model::regress {{0 1} {1 2}} {1.0 2.0}
} -returnCodes error -match glob -result {*at least 3 are needed}

test fit-5 {golden section finds an interior minimum} -body {
    near [model::golden {apply {{x} {expr {($x - 1.3) ** 2}}}} 0.0 5.0] 1.3 1e-6
} -result ok

test fit-6 {a minimum at the bound fails} -body {
    model::golden {apply {{x} {expr {$x}}}} 0.0 5.0
} -returnCodes error -match glob -result {*lies at the bound*}

test fit-7 {EKV fit recovers the specific current and the exponent} -body {
    set gates {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.3 0.5 0.7}
    set sources {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.2 0.05 0.0}
    set currents {}
    foreach g $gates s $sources {
        lappend currents [expr {3e-8 * [model::ekv [expr {-9.0 + 28.0 * $g - 39.0 * $s}]]}]
    }
    set fit [model::ekv_fit [list $gates $sources] $currents 1e-12 1e-3]
    lassign [dict get $fit coefficients] c0 c1 c2
    list [near_relative [dict get $fit i_s] 3e-8 1e-4] [near $c0 -9.0 1e-3] [near $c1 28.0 1e-3] [near $c2 -39.0 1e-3]
} -result {ok ok ok ok}

test fit-8 {EKV fit refuses a current of zero} -body {
    model::ekv_fit {{0.1 0.2 0.3 0.4}} {1e-9 2e-9 0.0 4e-9} 1e-12 1e-3
} -returnCodes error -match glob -result {*not positive}

# Q1's law: rest at VPL, gate slope, growth at a fixed gate, strong inversion

# One sweep of V1 about VPL on a grid of step volts with VB following at
# slope 0.5, from the model's own law with conductance g, leakage and VB at rest
proc q1_sweep {law g leak vb_rest {step 1e-3}} {
    set deltas {}
    set currents {}
    set vbs {}
    set count [expr {int(round(0.6 / $step))}]
    for {set k -$count} {$k <= $count} {incr k} {
        set delta [expr {$k * $step}]
        set vb [expr {$vb_rest + 0.5 * $delta}]
        lappend deltas $delta
        lappend vbs $vb
        lappend currents [expr {[model::q1_current $law $g $delta $vb $vb_rest] + $leak}]
    }
    return [list $deltas $currents $vbs]
}

set q1_law [dict create v_g 0.036 u_f 0.031 u_r 2.4 i_s 4e-7]

test q1-1 {conductance, leakage and VB at VPL of one sweep} -body {
    lassign [q1_sweep $q1_law 8e-10 -9e-15 0.39] deltas currents vbs
    set rest [model::sweep_rest $deltas $currents $vbs]
    list [near_relative [dict get $rest g] 8e-10 2e-3] [near [dict get $rest leak] -9e-15 1e-17] \
        [near [dict get $rest vb] 0.39 1e-9]
} -result {ok ok ok}

test q1-2 {a current falling with V1 fails} -body {
    lassign [q1_sweep $q1_law 8e-10 0.0 0.39] deltas currents vbs
    set negative {}
    foreach current $currents { lappend negative [expr {-$current}] }
    model::sweep_rest $deltas $negative $vbs
} -returnCodes error -match glob -result {*does not rise with V1*}

test q1-3 {the gate slope from the conductance over three settings and backgrounds} -body {
    set groups {}
    set vbs {}
    set gs {}
    foreach background {100p 1n 10n} offset {0.0 1.2 2.9} {
        foreach vb {0.35 0.39 0.47} {
            lappend groups $background
            lappend vbs [expr {$vb + 0.04 * $offset}]
            lappend gs [expr {exp(-20.0 + $offset - $vb / 0.036 - 0.04 * $offset / 0.036 + 0.3 * $offset)}]
        }
    }
    near [model::gate_slope $groups $vbs $gs] 0.036 1e-9
} -result ok

test q1-4 {a conductance rising with VB fails} -body {
    model::gate_slope {a a b b} {0.3 0.4 0.3 0.4} {1e-10 2e-10 1e-9 2e-9}
} -returnCodes error -match glob -result {*does not fall as VB rises}

test q1-5 {growth at a fixed gate, and the two growths are not swapped} -body {
    set result {}
    foreach {u_f u_r} {0.031 2.4 0.045 0.9} {
        set law [dict create v_g 0.036 u_f $u_f u_r $u_r i_s 1.0]
        lassign [q1_sweep $law 8e-10 -9e-15 0.39] deltas currents vbs
        set rest [model::sweep_rest $deltas $currents $vbs]
        set growth [model::q1_growth $deltas $currents $vbs $rest 0.036]
        lappend result [near_relative [dict get $growth u_f] $u_f 0.005] [near_relative [dict get $growth u_r] $u_r 0.02]
    }
    set result
} -result {ok ok ok ok}

test q1-6 {a sweep that misses 0.3 V below VPL fails} -body {
    lassign [q1_sweep $q1_law 8e-10 0.0 0.39] deltas currents vbs
    set rest [model::sweep_rest $deltas $currents $vbs]
    model::q1_growth [lrange $deltas 350 end] [lrange $currents 350 end] [lrange $vbs 350 end] $rest 0.036
} -returnCodes error -match glob -result {*outside*}

test q1-7 {the specific current where the law bends into strong inversion} -body {
    set sweeps {}
    foreach g {8e-10 2e-10 4e-9} vb_rest {0.39 0.45 0.42} {
        lassign [q1_sweep $q1_law $g 0.0 $vb_rest 0.01] deltas currents vbs
        lappend sweeps [dict create deltas $deltas currents $currents vbs $vbs \
            rest [dict create g $g leak 0.0 vb $vb_rest]]
    }
    near_relative [model::q1_specific $sweeps [dict remove $q1_law i_s]] 4e-7 1e-3
} -result ok

# the pair, the load, the Early voltage

test pair-1 {Q3's and Q4's laws from balanced sweeps} -body {
    set params [dict create I3_REF 2.7e-9 VB_REF 0.388 U3 0.0347 U3M 0.026 VM_REF 0.0174 \
        I_S4 4.4e-9 VT4 0.152 U4G 0.0283 U4S 0.0253]
    set v1s {}
    set vbs {}
    set vms {}
    set currents {}
    foreach vm {0.0024 0.0174 0.147} {
        for {set k 0} {$k <= 24} {incr k} {
            set v1 [expr {0.1 + 0.04 * $k}]
            set vb [model::pair_rest $params $v1 $vm]
            lappend v1s $v1
            lappend vbs $vb
            lappend vms $vm
            lappend currents [expr {2.7e-9 * exp(($vb - 0.388) / 0.0347 - ($vm - 0.0174) / 0.026)}]
        }
    }
    set fit [model::pair_fit $v1s $vbs $vms $currents 0.388 0.0174]
    dict_near $fit {I3_REF 2.7e-9 U3 0.0347 U3M 0.026 I_S4 4.4e-9 VT4 0.152 U4G 0.0283 U4S 0.0253} 1e-3
} -result {ok ok ok ok ok ok ok}

test pair-2 {a pair sweep with too few points in range fails} -body {
    model::pair_fit {0.5 0.6} {0.3 0.35} {0.0174 0.0174} {1e-9 2e-9} 0.388 0.0174
} -returnCodes error -match glob -result {*only 2 points*}

test load-1 {the load's current, Early voltage and knee below VDD} -body {
    set v1s {}
    set currents {}
    for {set k 0} {$k <= 240} {incr k} {
        set v1 [expr {$k * 0.005}]
        lappend v1s $v1
        lappend currents [expr {4e-8 * (1.0 - ($v1 - 0.6) / 32.0) * (1.0 - exp(-(1.2 - $v1) / 0.031))}]
    }
    dict_near [model::load_law $v1s $currents 0.6 1.2] {current 4e-8 early 32.0 knee 0.031} 2e-3
} -result {ok ok ok}

test load-2 {a load whose current rises with V1 fails} -body {
    model::load_law {0.0 0.3 0.6 0.9 1.2} {1e-8 2e-8 3e-8 4e-8 5e-8} 0.6 1.2
} -returnCodes error -match glob -result {*does not fall as V1 rises}

test early-1 {Early voltage of a current rising with its drain} -body {
    set xs {0.4 0.5 0.6 0.7 0.8}
    set currents {}
    foreach x $xs { lappend currents [expr {4e-8 * (1.0 + ($x - 0.6) / 2.7)}] }
    near [model::early_voltage $xs $currents 0.6] 2.7 1e-9
} -result ok

# VB's capacitances and the receptor's

# |VB / V1| of the pair: (a g + s CC) / (g + s (CC + C_VB))
proc gate_response {a g cc c_vb} {
    set freqs [log_sweep 10.0 1e8 20]
    set mags {}
    foreach f $freqs {
        set w [expr {2.0 * $::pi * $f}]
        lappend mags [expr {hypot($a * $g, $w * $cc) / hypot($g, $w * ($cc + $c_vb))}]
    }
    return [list $freqs $mags]
}

test gate-1 {CC and VB's own capacitance from VB's response} -body {
    lassign [gate_response 0.44 1.5e-7 1.0e-13 3.0e-14] freqs mags
    dict_near [model::gate_caps $freqs $mags 1.5e-7] {cc 1.0e-13 c_vb 3.0e-14} 5e-3
} -result {ok ok}

test gate-2 {the two capacitances are not swapped} -body {
    lassign [gate_response 0.2 1.5e-7 3.0e-14 1.0e-13] freqs mags
    dict_near [model::gate_caps $freqs $mags 1.5e-7] {cc 3.0e-14 c_vb 1.0e-13} 5e-3
} -result {ok ok}

test gate-3 {a response that never rises fails} -body {
    lassign [gate_response 0.8 1.5e-7 1.0e-14 3.0e-14] freqs mags
    model::gate_caps $freqs $mags 1.5e-7
} -returnCodes error -match glob -result {*no closer*}

# conductances of a two-pole receptor with no pair and no Miller term
set two_pole [dict create g5 2.9e-8 gs5 3.9e-8 gm2 1.1e-6 go 1.6e-8 g4m 0.0 g_total 1e-6 g1 0.0 vb 0.4]
set divider [dict create C1 1.5e-13 CT 1.9e-12]

test receptor-model-1 {the model's receptor meets the two-pole closed form} -body {
    set caps [dict create c_pd 2.4e-13 c_v1 3.0e-14 c_m 0.0 cc 0.0 c_vb 1e-14]
    set freqs [log_sweep 10.0 1e7 40]
    lassign [model::receptor_response $divider $caps $two_pole $freqs] mags phases
    set fit [model::receptor $freqs $mags $phases]
    dict with two_pole {}
    set c_v1 [expr {3.0e-14 + 1.5e-13 * (1.9e-12 - 1.5e-13) / 1.9e-12}]
    set wn [expr {sqrt(($go * $gs5 + $gm2 * $g5 * 1.5e-13 / 1.9e-12) / ($c_v1 * 2.4e-13))}]
    set zeta [expr {($gs5 / 2.4e-13 + $go / $c_v1) / (2.0 * $wn)}]
    list [near_relative [dict get $fit fn_hz] [expr {$wn / (2.0 * $::pi)}] 0.01] [near_relative [dict get $fit zeta] $zeta 0.02]
} -result {ok ok}

test receptor-model-2 {node capacitances back from the receptor they give} -body {
    set caps [dict create cc 1.0e-13 c_vb 3.0e-14]
    set truth [dict merge $caps {c_pd 2.3e-13 c_v1 2.5e-14 c_m 3.5e-15}]
    set freqs [log_sweep 10.0 1e7 40]
    set points [dict create 1n [dict merge $two_pole {g4m 6.5e-8 g_total 1.5e-7 g1 8e-10}] \
        10n [dict merge $two_pole {g5 2.9e-7 gs5 3.9e-7 g4m 2.5e-7 g_total 6e-7 g1 4e-9}]]
    set targets {}
    foreach background {1n 10n} {
        lassign [model::receptor_response $divider $truth [dict get $points $background] $freqs] mags phases
        set fit [model::receptor $freqs $mags $phases]
        dict set targets fn_$background [dict get $fit fn_hz]
        dict set targets zeta_$background [dict get $fit zeta]
    }
    dict_near [model::node_caps $divider $caps [dict remove $targets fn_10n] $points $freqs] \
        {c_pd 2.3e-13 c_v1 2.5e-14 c_m 3.5e-15} 1e-4
} -result {ok ok ok}

test receptor-1 {natural frequency and damping of a second-order response} -body {
    lassign [second_order 40e3 0.65 170.0 180.0] freqs mags phases
    set receptor [model::receptor $freqs $mags $phases]
    list [near_relative [dict get $receptor fn_hz] 40e3 0.002] [near_relative [dict get $receptor zeta] 0.65 0.005]
} -result {ok ok}

test receptor-2 {heavy damping reads as such} -body {
    # the phase turns slowly here, so its straight-line interpolation costs 0.3 %
    lassign [second_order 12e3 1.2 190.0 0.0] freqs mags phases
    set receptor [model::receptor $freqs $mags $phases]
    list [near_relative [dict get $receptor fn_hz] 12e3 0.005] [near_relative [dict get $receptor zeta] 1.2 0.005]
} -result {ok ok}

test receptor-3 {a first-order response has no natural frequency} -body {
    set freqs {}
    set mags {}
    set phases {}
    for {set k 40} {$k <= 280} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        lappend freqs $f
        lappend mags [expr {-10.0 * log10(1.0 + ($f / 1e4) ** 2)}]
        lappend phases [expr {-atan($f / 1e4) * 180.0 / $::pi}]
    }
    model::receptor $freqs $mags $phases
} -returnCodes error -match glob -result {*never turns by 90 degrees}

# Tile wiring

proc wiring_of {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return [model::wiring $text]
}

test wiring-1 {pixel 0's wiring from a flat tile} -body {
    set wiring [wiring_of tile_flat.spice]
    set result {}
    foreach {key value} {c1 2e-15 vpl 30.5e-15 v1 15e-15 pd 8e-15 pd_v1 1.5e-15 pd_vpl 0.25e-15 \
                         vb_v1 1.2e-15 vb 5.3e-15 flat 1} {
        lappend result [near [dict get $wiring $key] $value 1e-21]
    }
    set result
} -result {ok ok ok ok ok ok ok ok ok}

test wiring-2 {a schematic tile has no wiring} -body {
    set wiring [wiring_of tile_hier.spice]
    list [dict get $wiring flat] [dict get $wiring c1] [dict get $wiring vpl] [dict get $wiring vb]
} -result {0 0.0 0.0 0.0}

test wiring-3 {a flat tile without the V1 to VPL capacitor fails} -body {
    wiring_of tile_flat_no_c1.spice
} -returnCodes error -match glob -result {*no capacitor between xpix0_v1 and xpix0_vpl}

test wiring-4 {a garbled capacitor value fails} -body {
    wiring_of tile_garbled.spice
} -returnCodes error -match glob -result {*Cw1 has no plain value*}

# Step figures

# V1 from pre, a linear rise over rise_time to peak, an exponential fall with
# tau to final; OUT is 0.865 (V1 - 0.17). One sample every dt to t_end.
proc step_record {pre peak final t_step rise_time tau dt t_end} {
    set times {}
    set v1s {}
    set outs {}
    for {set t 0.0} {$t <= $t_end + 0.5 * $dt} {set t [expr {$t + $dt}]} {
        if {$t <= $t_step} {
            set v1 $pre
        } elseif {$t <= $t_step + $rise_time} {
            set v1 [expr {$pre + ($peak - $pre) * ($t - $t_step) / $rise_time}]
        } else {
            set v1 [expr {$final + ($peak - $final) * exp(-($t - $t_step - $rise_time) / $tau)}]
        }
        lappend times $t
        lappend v1s $v1
        lappend outs [expr {0.865 * ($v1 - 0.17)}]
    }
    return [list $times $v1s $outs]
}

test step-1 {excursion, peak and settling of a step up} -body {
    lassign [step_record 0.515 0.885 0.593 100e-6 15e-6 20e-6 0.2e-6 2.2e-3] times v1s outs
    set figures [model::step_figures $times $v1s $outs 100e-6 2.2e-3 up 0.01]
    # OUT leaves the band by 0.865 * 0.292 V and decays into it after 20 us ln(25.3)
    set settle_out [expr {15e-6 + 20e-6 * log(0.865 * 0.292 / 0.01)}]
    set settle_v1 [expr {15e-6 + 20e-6 * log(0.292 / 0.01)}]
    list [near [dict get $figures excursion] 0.370 1e-9] [near [dict get $figures peak] 0.885 1e-9] \
        [near [dict get $figures settle_out] $settle_out 0.3e-6] [near [dict get $figures settle_v1] $settle_v1 0.3e-6]
} -result {ok ok ok ok}

test step-2 {a step down reads its trough} -body {
    lassign [step_record 0.672 0.248 0.593 100e-6 15e-6 60e-6 0.2e-6 2.2e-3] times v1s outs
    set figures [model::step_figures $times $v1s $outs 100e-6 2.2e-3 down 0.01]
    set settle_out [expr {15e-6 + 60e-6 * log(0.865 * 0.345 / 0.01)}]
    list [near [dict get $figures excursion] -0.424 1e-9] [near [dict get $figures settle_out] $settle_out 0.3e-6]
} -result {ok ok}

test step-3 {a step read against its edge fails} -body {
    lassign [step_record 0.515 0.885 0.593 100e-6 15e-6 20e-6 0.2e-6 2.2e-3] times v1s outs
    model::step_figures $times $v1s $outs 100e-6 2.2e-3 down 0.01
} -returnCodes error -match glob -result {*against the down step*}

test step-4 {a record cut short of its stop time fails} -body {
    lassign [step_record 0.515 0.885 0.593 100e-6 15e-6 20e-6 0.2e-6 2.2e-3] times v1s outs
    model::step_figures [lrange $times 0 6000] [lrange $v1s 0 6000] [lrange $outs 0 6000] 100e-6 2.2e-3 up 0.01
} -returnCodes error -match glob -result {*before its stop time*}

test step-5 {a record still settling at its end fails} -body {
    lassign [step_record 0.515 0.885 0.593 100e-6 15e-6 600e-6 0.2e-6 2.2e-3] times v1s outs
    model::step_figures $times $v1s $outs 100e-6 2.2e-3 up 0.01
} -returnCodes error -match glob -result {*still moves*}

test step-6 {a garbled sample fails} -body {
    lassign [step_record 0.515 0.885 0.593 100e-6 15e-6 20e-6 0.2e-6 2.2e-3] times v1s outs
    lset outs 900 nan
    model::step_figures $times $v1s $outs 100e-6 2.2e-3 up 0.01
} -returnCodes error -match glob -result {*non-finite sample*}

test step-7 {a record without samples before the step fails} -body {
    lassign [step_record 0.515 0.885 0.593 100e-6 15e-6 20e-6 0.2e-6 2.2e-3] times v1s outs
    model::step_figures [lrange $times 600 end] [lrange $v1s 600 end] [lrange $outs 600 end] 100e-6 2.2e-3 up 0.01
} -returnCodes error -match glob -result {*both sides of the step*}

test step-10 {largest time step that reaches into a window of the record} -body {
    set times {0.0 1.0 2.0 2.5 3.0 5.0 9.0 10.0}
    list [near [model::largest_step $times 1.5 3.0] 1.0 1e-12] [near [model::largest_step $times 3.0 5.0] 2.0 1e-12] [near [model::largest_step $times 3.0 6.0] 4.0 1e-12] \
        [near [model::largest_step $times 0.0 10.0] 4.0 1e-12]
} -result {ok ok ok ok}

test step-11 {a window beyond the record fails} -body {
    model::largest_step {0.0 1.0 2.0} 0.5 3.0
} -returnCodes error -match glob -result {*does not span*}

test step-8 {peak error in both orders, so the transistors' excursion is the reference} -body {
    list [near [model::peak_error 0.40 0.36] 11.1111 1e-3] [near [model::peak_error 0.36 0.40] 10.0 1e-9] \
        [near [model::peak_error -0.40 -0.40] 0.0 1e-12]
} -result {ok ok ok}

test step-9 {excursions of opposite signs fail} -body {
    model::peak_error 0.4 -0.4
} -returnCodes error -match glob -result {*do not share a sign}

# Parameter files

test params-1 {parameters written and read back, with the title line} -body {
    set folder [file join [tcltest::temporaryDirectory] model_params]
    file mkdir $folder
    model::write_params $folder {C1 1.5e-13 CT 1.9e-12 VDD 1.2} "Generated here"
    set params [model::read_params [file join $folder ardlam_params.svh]]
    file delete -force $folder
    list [dict size $params] [dict get $params C1] [dict get $params VDD]
} -result {3 1.5e-13 1.2}

test params-2 {a line without its comma fails} -body {
    set folder [file join [tcltest::temporaryDirectory] model_params]
    file mkdir $folder
    set channel [open [file join $folder ardlam_params.svh] w]
    puts $channel "    .C1(1.5e-13)\n    .CT(1.9e-12)"
    close $channel
    try {
        model::read_params [file join $folder ardlam_params.svh]
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*cannot read '    .C1(1.5e-13)'}

test params-3 {the module's defaults from its source} -body {
    set path [file join [tcltest::temporaryDirectory] defaults.sv]
    set channel [open $path w]
    puts $channel "module m #(\n    parameter real VDD = 1.2,\n    parameter real C1 = 1.5e-13\n) ();\nendmodule"
    close $channel
    try {
        model::read_defaults $path
    } finally {
        file delete $path
    }
} -result {VDD 1.2 C1 1.5e-13}

test params-4 {a source without real parameters, or no source, fails} -body {
    set path [file join [tcltest::temporaryDirectory] defaults.sv]
    set channel [open $path w]
    puts $channel "module m #(parameter int N = 4) ();\nendmodule"
    close $channel
    set result {}
    try {
        lappend result [catch {model::read_defaults $path} message] [string match "*declares no real parameters" $message]
        lappend result [catch {model::read_defaults [file join [tcltest::temporaryDirectory] none.sv]}]
    } finally {
        file delete $path
    }
    set result
} -result {1 1 1}

test params-5 {the set's figures replace the defaults, each name alone} -body {
    set text "    parameter real C1 = 1.0e-13,\n    parameter real CT = 2.0e-12,\n    parameter real C_PD = 3.0e-13\n"
    model::set_defaults {CT 1.9e-12 C1 1.5e-13 C_PD 2.2e-13} $text
} -result "    parameter real C1 = 1.5e-13,\n    parameter real CT = 1.9e-12,\n    parameter real C_PD = 2.2e-13\n"

test params-6 {a name the source lacks, or a default the set lacks, fails} -body {
    set text "    parameter real C1 = 1.0e-13,\n    parameter real CT = 2.0e-12\n"
    list [catch {model::set_defaults {C1 1.5e-13 CX 1.0} $text} message] $message \
        [catch {model::set_defaults {C1 1.5e-13} $text} message] $message
} -result {1 {model: the source does not declare CX once} 1 {model: the source declares 2 real parameters, the set has 1}}

# The model in Icarus

proc run_model {folder args} {
    return [run_bench $folder ardlam_pixel_tb model_ac.txt {*}$args]
}

# one testbench run; the table it writes, and its log
proc run_table {folder top output args} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        model::icarus $::root $folder $top [list ardlam_pixel.sv $top.sv] $args test 1
        set table [measure::read_table $output]
        set channel [open model_test.log r]
        set log [read $channel]
        close $channel
    } finally {
        cd $here
    }
    return [list $table $log]
}

proc run_bench {folder top output args} {
    set table [lindex [run_table $folder $top $output {*}$args] 0]
    return [list [measure::column $table time] [measure::column $table out]]
}

proc run_step {folder args} {
    return [run_table $folder ardlam_step_tb model_step.txt {*}$args]
}

set work [file join [tcltest::temporaryDirectory] model_runs]

set defaults [model::read_defaults [file join $root model ardlam_pixel.sv]]

# The front end's loop weight beta and its gain from a log step of the
# photocurrent to OUT, at 1 nA and far above the corner, from the defaults
proc loop_beta {} {
    dict with ::defaults {
        set x2 [model::ekv_level [expr {$I_AMP / $I_S2}]]
        set gain [expr {[model::ekv_slope $x2] / [model::ekv $x2] / $U2 / (1.0 / $VE2 + 1.0 / $VE6)}]
        return [expr {$S5 / $U5 / $gain}]
    }
}

proc midband_out {log_step} {
    set beta [loop_beta]
    dict with ::defaults {
        set x5 [model::ekv_level [expr {1e-9 / $I_S5}]]
        set level_step [expr {$log_step * [model::ekv $x5] / [model::ekv_slope $x5]}]
        return [expr {$A_BUF * $CT * $S5 * $level_step / ($C1 + $beta * $CT)}]
    }
}

# the adapted OUT's change from one photocurrent to another
proc adapted_out {from to} {
    set beta [loop_beta]
    dict with ::defaults {
        set shift [expr {[model::ekv_level [expr {$to / $I_S5}]] - [model::ekv_level [expr {$from / $I_S5}]]}]
        return [expr {$A_BUF * $S5 * $shift / (1.0 + $beta)}]
    }
}

test icarus-1 {the adapted state holds with a steady photocurrent} -body {
    lassign [run_model [file join $work hold] PERIOD 1e-6 FREQ 1000.0 DEPTH 0.0 SETTLE 20000 RECORD 64] times outs
    set low [tcl::mathfunc::min {*}$outs]
    set high [tcl::mathfunc::max {*}$outs]
    near [expr {$high - $low}] 0.0 1e-6
} -result ok

test icarus-2 {midband transimpedance from the model's own parameters} -body {
    # 5 kHz lies between the default corner (about 330 Hz) and the receptor (40 kHz)
    set depth 0.001
    lassign [run_model [file join $work midband] PERIOD 3.125e-6 FREQ 5000.0 DEPTH $depth \
        SETTLE 4000 RECORD 256] times outs
    set amplitude [model::lockin $times $outs 5000.0]
    near_relative $amplitude [midband_out $depth] 0.03
} -result ok

test icarus-3 {a contrast step of 0.15 at 1 nA} -body {
    # midband gain times the log step at OUT, less the little adaptation during the 10 us edge
    lassign [run_bench [file join $work step] ardlam_scene_tb model_scene.txt PERIOD 2e-7 CONTRAST 0.15 \
        T_FIRST 1e-3 T_EDGE 1e-5 T_BAR 1.0 T_REPEAT 2.0 T_END 3e-3 STRIDE 5] times outs
    set before [lindex $outs 998]
    set peak [expr {[tcl::mathfunc::max {*}$outs] - $before}]
    near_relative $peak [midband_out [expr {log(1.15)}]] 0.08
} -result ok

test icarus-4 {after a decade step up OUT adapts to one decade of the log law} -body {
    lassign [run_bench [file join $work decade] ardlam_scene_tb model_scene.txt PERIOD 1e-6 CONTRAST 9.0 \
        T_FIRST 1e-3 T_EDGE 1e-5 T_BAR 1.0 T_REPEAT 2.0 T_END 40e-3 STRIDE 10] times outs
    set before [lindex $outs 98]
    near [expr {[lindex $outs end] - $before}] [adapted_out 1e-9 1e-8] 1e-3
} -result ok

test icarus-5 {after a decade step down OUT adapts back by one decade} -body {
    lassign [run_bench [file join $work decade_down] ardlam_scene_tb model_scene.txt PERIOD 1e-6 IBG 1e-8 \
        CONTRAST -0.9 T_FIRST 1e-3 T_EDGE 1e-5 T_BAR 1.0 T_REPEAT 2.0 T_END 40e-3 STRIDE 10] times outs
    set before [lindex $outs 98]
    near [expr {$before - [lindex $outs end]}] [adapted_out 1e-9 1e-8] 1e-3
} -result ok

# The decade steps of the adapt bench at the middle setting, against the
# extracted tile's figures at tt: V1's excursion 0.413 V up and -0.406 V
# down, OUT within 10 mV after 606 us and 559 us. The model must stay within
# the step rows' bounds of these (10 % and a factor of 2), and V1 must not
# ring after its extreme beyond 0.1 V of its final level, as a model whose
# charge reaches V1 only through the receptor does, down to its clamp.
proc decade_step {tag ratio ibg} {
    set record [lindex [run_step [file join $::work $tag] IBG $ibg RATIO $ratio VM [dict get $::defaults VM_REF] T_STOP 2.2e-3] 0]
    set times [measure::column $record time]
    set v1s [measure::column $record v1]
    set outs [measure::column $record out]
    set edge [expr {$ratio > 1 ? "up" : "down"}]
    set figures [model::step_figures $times $v1s $outs 100e-6 2.2e-3 $edge 0.01]
    set turn [lsearch -exact -real $v1s [dict get $figures peak]]
    set after [lrange $v1s $turn end]
    set final [lindex $v1s end]
    set ring [expr {$ratio > 1 ? $final - [tcl::mathfunc::min {*}$after] : [tcl::mathfunc::max {*}$after] - $final}]
    return [dict merge $figures [dict create ring $ring]]
}

test step-model-1 {a decade step up at the middle setting stays within the step rows} -body {
    set figures [decade_step decade_up 10.0 1e-10]
    list [near_relative [dict get $figures excursion] 0.413 0.10] \
        [expr {[dict get $figures settle_out] > 606e-6 / 2 && [dict get $figures settle_out] < 606e-6 * 2}] \
        [expr {[dict get $figures ring] < 0.1}]
} -result {ok 1 1}

test step-model-2 {a decade step down at the middle setting stays within the step rows} -body {
    set figures [decade_step decade_down 0.1 1e-8]
    list [near_relative [dict get $figures excursion] -0.406 0.10] \
        [expr {[dict get $figures settle_out] > 559e-6 / 2 && [dict get $figures settle_out] < 559e-6 * 2}] \
        [expr {[dict get $figures ring] < 0.1}]
} -result {ok 1 1}

# Time comes from the simulator: a different clock period, or a clock that
# slows down after the step, gives the same response, where a model that
# advanced by a fixed DT on each edge would stretch it with the period.
proc step_at {tag at args} {
    set record [lindex [run_step [file join $::work $tag] IBG 1e-10 RATIO 10.0 VM [dict get $::defaults VM_REF] {*}$args] 0]
    set times [measure::column $record time]
    set outs [measure::column $record out]
    set result {}
    foreach t $at {
        lappend result [measure::interp $times $outs $t]
    }
    return $result
}

test clock-1 {a clock of 0.5 us and one that slows to 5 us give the 0.2 us clock's response} -body {
    set at {105e-6 115e-6 130e-6 200e-6 0.6e-3}
    set reference [step_at clock_fine $at PERIOD 0.2e-6 T_STOP 0.6e-3]
    set result {}
    foreach other [list [step_at clock_coarse $at PERIOD 0.5e-6 T_STOP 0.6e-3] \
                       [step_at clock_tail $at PERIOD 0.2e-6 T_FINE 40e-6 PERIOD_TAIL 5e-6 T_STOP 0.6e-3]] {
        foreach a $reference b $other {
            lappend result [near $b $a 3e-3]
        }
    }
    set result
} -result {ok ok ok ok ok ok ok ok ok ok}

test clock-2 {the response is the same at a tenth of the clock period} -body {
    set at {105e-6 115e-6 130e-6}
    set fine [step_at clock_finer $at PERIOD 0.02e-6 T_STOP 0.14e-3]
    set reference [step_at clock_fine $at PERIOD 0.2e-6 T_STOP 0.14e-3]
    list [near [lindex $fine 0] [lindex $reference 0] 3e-3] [near [lindex $fine 1] [lindex $reference 1] 3e-3] \
        [near [lindex $fine 2] [lindex $reference 2] 3e-3]
} -result {ok ok ok}

# A photocurrent outside the characterised range is reported once and held
# at the range's edge, here 10 pA and 100 nA. The photocurrent jumps within
# one clock, and the record lasts ten of 10 pA's adaptation time constants.
proc held_run {tag ibg ratio} {
    lassign [run_step [file join $::work $tag] IBG $ibg RATIO $ratio VM [dict get $::defaults VM_REF] T_EDGE 0.1e-6 T_STOP 50e-3 \
        PERIOD 0.5e-6 T_FINE 0.5e-3 PERIOD_TAIL 20e-6] record log
    set reports [regexp -all {lies outside the characterised} $log]
    return [list [lindex [measure::column $record out] end] $reports $log]
}

test range-1 {a photocurrent of zero is reported once and held at 10 pA} -body {
    lassign [held_run zero 1e-10 0.0] out reports log
    lassign [held_run edge 1e-11 1.0] edge_out edge_reports
    list $reports [regexp {photocurrent 0 A lies outside the characterised 1e-11 to 1e-07 A; held at 1e-11 A} $log] \
        [near $out $edge_out 1e-3] $edge_reports
} -result {1 1 ok 0}

test range-2 {a negative photocurrent is reported once and held at 10 pA} -body {
    lassign [held_run negative 1e-10 -1.0] out reports log
    lassign [held_run edge 1e-11 1.0] edge_out
    list $reports [regexp {photocurrent -1e-10 A} $log] [near $out $edge_out 1e-3]
} -result {1 1 ok}

test range-3 {a photocurrent above 100 nA is held there} -body {
    lassign [held_run bright 1e-8 30.0] out reports
    lassign [held_run top 1e-7 1.0] top_out
    list $reports [near $out $top_out 1e-3]
} -result {1 ok}

# The committed parameters of every corner, each written by the model bench

proc corner_file {corner} {
    return [file join $::root model params ardlam_params_$corner.svh]
}

test corners-1 {each corner's file is marked as generated and names its generator} -body {
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        set channel [open [corner_file $corner] r]
        gets $channel first
        close $channel
        lappend result [string match "// Generated by scripts/model_bench.tcl at $corner (make model-params); do not edit" $first]
    }
    set result
} -result {1 1 1}

test corners-2 {the model holds its adapted state with each corner's parameters} -body {
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        set folder [file join $work corner_$corner]
        file mkdir $folder
        file copy -force [corner_file $corner] [file join $folder ardlam_params.svh]
        set here [pwd]
        cd $folder
        try {
            model::icarus $root $folder ardlam_pixel_tb {ardlam_pixel.sv ardlam_pixel_tb.sv} \
                {PERIOD 1e-6 FREQ 1000.0 DEPTH 0.0 SETTLE 5000 RECORD 64} $corner
            set outs [measure::column [measure::read_table model_ac.txt] out]
        } finally {
            cd $here
        }
        lappend result [near [expr {[tcl::mathfunc::max {*}$outs] - [tcl::mathfunc::min {*}$outs]}] 0.0 1e-6]
    }
    set result
} -result {ok ok ok}

test corners-3 {the model's defaults are the tt file's figures} -body {
    set tt [model::read_params [corner_file tt]]
    set result {}
    foreach {name value} $tt {
        if {![dict exists $defaults $name]} {
            lappend result "$name has no default"
        } elseif {abs([dict get $defaults $name] - $value) > 1e-6 * abs($value)} {
            lappend result "$name: default [dict get $defaults $name], tt $value"
        }
    }
    list [llength $result] [expr {[dict size $tt] == [dict size $defaults]}] {*}$result
} -result {0 1}

file delete -force $work
cleanupTests
