# Tests of the model bench's fits and lock-in, and of the model in Icarus

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts model_run.tcl]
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

# I = i0 (exp(d / up) - exp(-d / down)) + leak on a 1 mV grid
proc law_sweep {i0 up down leak} {
    set deltas {}
    set currents {}
    for {set k -200} {$k <= 200} {incr k} {
        set d [expr {$k * 1e-3}]
        lappend deltas $d
        lappend currents [expr {$i0 * (exp($d / $up) - exp(-$d / $down)) + $leak}]
    }
    return [list $deltas $currents]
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

# Q1's law

test law-1 {growth above and below VPL, leakage and slope} -body {
    lassign [law_sweep 2e-12 0.045 0.07 -1e-14] deltas currents
    set law [model::q1_law $deltas $currents]
    list [near_relative [dict get $law v_up] 0.045 0.005] \
        [near_relative [dict get $law v_down] 0.07 0.005] \
        [near_relative [dict get $law i0] 2e-12 0.005] \
        [near [dict get $law leak] -1e-14 1e-20] \
        [near_relative [dict get $law slope] [expr {2e-12 * (1 / 0.045 + 1 / 0.07)}] 0.001]
} -result {ok ok ok ok ok}

test law-2 {the two growths are not swapped} -body {
    lassign [law_sweep 2e-12 0.07 0.045 0.0] deltas currents
    set law [model::q1_law $deltas $currents]
    list [near_relative [dict get $law v_up] 0.07 0.005] [near_relative [dict get $law v_down] 0.045 0.005]
} -result {ok ok}

test law-3 {a current of the wrong sign fails} -body {
    lassign [law_sweep 2e-12 0.045 0.07 0.0] deltas currents
    set negative {}
    foreach current $currents { lappend negative [expr {-$current}] }
    model::q1_law $deltas $negative
} -returnCodes error -match glob -result {*does not rise with V1*}

test law-4 {a sweep that misses 0.1 V fails} -body {
    lassign [law_sweep 2e-12 0.045 0.07 0.0] deltas currents
    model::q1_law [lrange $deltas 150 250] [lrange $currents 150 250]
} -returnCodes error -match glob -result {*outside*}

# Receptor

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

# Fits

test fit-1 {line through points} -body {
    set fit [model::line_fit {0 1 2 3} {1.0 3.0 5.0 7.0}]
    list [near [dict get $fit slope] 2.0 1e-12] [near [dict get $fit intercept] 1.0 1e-12]
} -result {ok ok}

test fit-2 {quadratic through three points} -body {
    lassign [model::quadratic_through {-1.0 0.5 2.0} {6.0 0.75 9.0}] a b c
    list [near $a 1.0 1e-12] [near $b -2.0 1e-12] [near $c 3.0 1e-12]
} -result {ok ok ok}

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
    foreach {key value} {c1 2e-15 vpl 30.5e-15 v1 15e-15 pd 8e-15 pd_v1 1.5e-15 pd_vpl 0.25e-15 flat 1} {
        lappend result [near [dict get $wiring $key] $value 1e-21]
    }
    set result
} -result {ok ok ok ok ok ok ok}

test wiring-2 {a schematic tile has no wiring} -body {
    set wiring [wiring_of tile_hier.spice]
    list [dict get $wiring flat] [dict get $wiring c1] [dict get $wiring vpl]
} -result {0 0.0 0.0}

test wiring-3 {a flat tile without the V1 to VPL capacitor fails} -body {
    wiring_of tile_flat_no_c1.spice
} -returnCodes error -match glob -result {*no capacitor between xpix0_v1 and xpix0_vpl}

test wiring-4 {a garbled capacitor value fails} -body {
    wiring_of tile_garbled.spice
} -returnCodes error -match glob -result {*Cw1 has no plain value*}

# The model in Icarus, with its default parameters

proc run_model {folder args} {
    return [run_bench $folder ardlam_pixel_tb model_ac.txt {*}$args]
}

proc run_bench {folder top output args} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        model::icarus $::root $folder $top [list ardlam_pixel.sv $top.sv] $args test 1
        set table [measure::read_table $output]
    } finally {
        cd $here
    }
    return [list [measure::column $table time] [measure::column $table out]]
}

set work [file join [tcltest::temporaryDirectory] model_runs]

# the model's default parameters, as its source gives them
set channel [open [file join $root model ardlam_pixel.sv] r]
set source [read $channel]
close $channel
set defaults [dict create]
foreach {- name value} [regexp -all -inline {parameter real (\w+) = ([-+0-9.eE]+)} $source] {
    dict set defaults $name $value
}

# midband step at OUT for a log step of the photocurrent, from the defaults
proc midband_out {decades} {
    dict with ::defaults {
        return [expr {$A_BUF * $CT * (1.0 + $BETA) / ($C1 + $BETA * $CT) * $S_DEC * $decades}]
    }
}

test icarus-1 {the adapted state holds with a steady photocurrent} -body {
    lassign [run_model [file join $work hold] DT 1e-6 FREQ 1000.0 DEPTH 0.0 SETTLE 20000 RECORD 64] times outs
    set low [tcl::mathfunc::min {*}$outs]
    set high [tcl::mathfunc::max {*}$outs]
    near [expr {$high - $low}] 0.0 1e-6
} -result ok

test icarus-2 {midband transimpedance from the model's own parameters} -body {
    # 5 kHz lies between the default corner (about 700 Hz) and the receptor (40 kHz)
    set depth 0.001
    lassign [run_model [file join $work midband] DT 3.125e-6 FREQ 5000.0 DEPTH $depth \
        SETTLE 4000 RECORD 256] times outs
    set amplitude [model::lockin $times $outs 5000.0]
    near_relative $amplitude [midband_out [expr {$depth / log(10.0)}]] 0.03
} -result ok

test icarus-3 {a contrast step of 0.15 at 1 nA} -body {
    # midband gain times the log step at OUT, less the little adaptation during the 10 us edge
    lassign [run_bench [file join $work step] ardlam_scene_tb model_scene.txt DT 2e-7 CONTRAST 0.15 \
        T_FIRST 1e-3 T_EDGE 1e-5 T_BAR 1.0 T_REPEAT 2.0 T_END 3e-3 STRIDE 5] times outs
    set before [lindex $outs 998]
    set peak [expr {[tcl::mathfunc::max {*}$outs] - $before}]
    near_relative $peak [midband_out [expr {log10(1.15)}]] 0.08
} -result ok

test icarus-4 {after a decade step up OUT adapts to one decade of the log law} -body {
    lassign [run_bench [file join $work decade] ardlam_scene_tb model_scene.txt DT 1e-6 CONTRAST 9.0 \
        T_FIRST 1e-3 T_EDGE 1e-5 T_BAR 1.0 T_REPEAT 2.0 T_END 40e-3 STRIDE 10] times outs
    set before [lindex $outs 98]
    near [expr {[lindex $outs end] - $before}] [expr {[dict get $defaults A_BUF] * [dict get $defaults S_DEC]}] 2e-3
} -result ok

test icarus-5 {after a decade step down OUT adapts back by one decade} -body {
    lassign [run_bench [file join $work decade_down] ardlam_scene_tb model_scene.txt DT 1e-6 IBG 1e-8 \
        CONTRAST -0.9 T_FIRST 1e-3 T_EDGE 1e-5 T_BAR 1.0 T_REPEAT 2.0 T_END 40e-3 STRIDE 10] times outs
    set before [lindex $outs 98]
    near [expr {$before - [lindex $outs end]}] [expr {[dict get $defaults A_BUF] * [dict get $defaults S_DEC]}] 2e-3
} -result ok

file delete -force $work
cleanupTests
