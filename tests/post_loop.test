# Tests of the loop post script on synthetic two-port breaks

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts measure.tcl]
source [file join $here helpers.tcl]

# Complex numbers as {re im}

proc c_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc c_neg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

# Break model: port 1 is VPL (a conductance and a capacitor), port 2 the
# Q5 gate (a capacitor as large as port 1's, so that loading matters), and
# a forward admittance from the gate to VPL with a dominant stage and extra
# poles. reverse is a coupling capacitor from VPL to the gate, which adds
# to both ports and enters the reverse and forward terms with a minus sign.
proc break_model {f poles {reverse 0.0}} {
    set w [expr {2.0 * $::pi * $f}]
    set c1 1e-12
    set c2 1e-12
    set g1 [expr {2.0 * $::pi * 5.0 * ($c1 + $c2)}]
    set g0 [expr {1000.0 * $g1}]
    set y11 [list $g1 [expr {$w * ($c1 + $reverse)}]]
    set y22 [list 0.0 [expr {$w * ($c2 + $reverse)}]]
    set y21 [list 0.0 [expr {-$w * $reverse}]]
    set y12 [list $g0 0.0]
    foreach p $poles {
        set y12 [c_div $y12 [list 1.0 [expr {$f / $p}]]]
    }
    set y12 [c_add $y12 $y21]
    return [list $y11 $y12 $y21 $y22]
}

# Loop gain with both ports loaded, straight from the model
proc model_gain {f poles} {
    lassign [break_model $f $poles] y11 y12 y21 y22
    return [c_div $y12 [c_add $y11 $y22]]
}

proc model_db {poles f} {
    lassign [model_gain $f $poles] re im
    return [expr {20.0 * log10(hypot($re, $im))}]
}

proc model_phase {poles f} {
    lassign [model_gain $f $poles] re im
    set phase [expr {atan2($im, $re) * 180.0 / $::pi}]
    # extra poles lag past -180, so unwrap against the pole count
    set lag 0.0
    foreach p [concat 5.0 $poles] {
        set lag [expr {$lag - atan($f / $p) * 180.0 / $::pi}]
    }
    return [expr {$phase - 360.0 * round(($phase - $lag) / 360.0)}]
}

proc model_phase_plus {poles f} {
    return [expr {[model_phase $poles $f] + 180.0}]
}

proc expected_margin {poles} {
    set fc [bisect [list model_db $poles] 10.0 1e8]
    return [list $fc [expr {180.0 + [model_phase $poles $fc]}]]
}

proc write_rows {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.12e $value]
        }
        puts $channel [join $fields "  "]
    }
    close $channel
}

# Both injection runs of one background, as the deck writes them. The
# voltage run (1 V, 0 A) sets vpl = -(y12 + y22)/Y, the current run (0 V,
# 1 A) sets the source current inj = -(y21 + y22)/Y, with Y the sum of all
# four admittances. PD carries 20 mV and V1 is -gain times that.
proc write_background {folder label poles gain {reverse 0.0}} {
    set voltage {}
    set current {}
    for {set i 0} {$i <= 220} {incr i} {
        set f [expr {1e-3 * 10.0 ** ($i / 20.0)}]
        lassign [break_model $f $poles $reverse] y11 y12 y21 y22
        set total [c_add [c_add $y11 $y12] [c_add $y21 $y22]]
        lassign [c_neg [c_div [c_add $y12 $y22] $total]] vpl_re vpl_im
        lassign [c_neg [c_div [c_add $y21 $y22] $total]] inj_re inj_im
        lappend voltage [list $f $vpl_re $vpl_im [expr {-0.02 * $gain}] 0.0 0.02 0.0]
        lappend current [list $f $inj_re $inj_im]
    }
    write_rows [file join $folder loop_${label}_voltage.txt] \
        {frequency vpl_re vpl_im v1_re v1_im pd_re pd_im} $voltage
    write_rows [file join $folder loop_${label}_current.txt] {frequency inj_re inj_im} $current
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_loop_[pid]]

proc write_op {folder text} {
    set channel [open [file join $folder loop_op.txt] w]
    puts -nonewline $channel $text
    close $channel
}

# Operating points with V1 rising 0.1 V a decade from 0.6 V
set op_text "\nvdd_100p 1.08\npd_100p 0.19\nv1_100p 0.6\nvpl_100p 0.6
vdd_300p 1.08\npd_300p 0.19\nv1_300p 0.648\nvpl_300p 0.648
vdd_1n 1.08\npd_1n 0.19\nv1_1n 0.7\nvpl_1n 0.7
vdd_10n 1.08\npd_10n 0.188\nv1_10n 0.8\nvpl_10n 0.8\n"

# poles and amplifier gain for each background
proc loop_folder {folder setup} {
    file delete -force $folder
    file mkdir $folder
    foreach {label poles gain} $setup {
        write_background $folder $label $poles $gain
    }
    write_op $folder $::op_text
}

proc loop_run_post {folder} {
    set figures [dict create]
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $::scripts post_loop.tcl]]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            error "unparsed line '$line'"
        }
    }
    return $figures
}

# 100 pA has the least margin and the least gain
set worst_first {
    100p {2e4 3e4} 61.0
    300p {2e4 1e5} 64.0
    1n {2e4 3e5} 67.0
    10n {2e4 1e6} 70.0
}

# 10 nA has the least margin and the least gain
set worst_last {
    100p {2e4 1e6} 70.0
    300p {2e4 3e5} 67.0
    1n {2e4 1e5} 64.0
    10n {2e4 3e4} 61.0
}

test loop-post-1 {margins at 10 nA against the loaded two-port} -setup {
    loop_folder $scratch $worst_first
} -body {
    set figures [loop_run_post $scratch]
    lassign [expected_margin {2e4 1e6}] fc pm
    set f180 [bisect [list model_phase_plus {2e4 1e6}] $fc 1e8]
    set gm [expr {-[model_db {2e4 1e6} $f180]}]
    list [near [dict get $figures fc_hz] $fc [expr {0.02 * $fc}]] \
        [near [dict get $figures pm_deg] $pm 0.5] \
        [dict get $figures gm_found] [near [dict get $figures gm_db] $gm 0.5] \
        [expr {$pm > 20.0 && $pm < 80.0}]
} -cleanup {
    file delete -force $scratch
} -result {ok ok 1 ok 1}

test loop-post-2 {least margin and gain at the first background} -setup {
    loop_folder $scratch $worst_first
} -body {
    set figures [loop_run_post $scratch]
    lassign [expected_margin {2e4 3e4}] fc pm
    list [near [dict get $figures pm_min_deg] $pm 0.5] \
        [near [dict get $figures pm_100p_deg] $pm 0.5] \
        [dict get $figures pm_min_bg_na] \
        [near [dict get $figures amp_gain_min] 61.0 1e-6] \
        [dict get $figures amp_gain_min_bg_na] \
        [near [dict get $figures amp_gain_10n] 70.0 1e-6] \
        [dict get $figures v1_100p_v] [dict get $figures v1_10n_v] \
        [near [dict get $figures headroom_10n_v] 0.28 1e-9] [dict get $figures pd_10n_v]
} -cleanup {
    file delete -force $scratch
} -result {ok ok 0.1 ok 0.1 ok 0.6 0.8 ok 0.188}

test loop-post-3 {least margin and gain at the last background} -setup {
    loop_folder $scratch $worst_last
} -body {
    set figures [loop_run_post $scratch]
    lassign [expected_margin {2e4 3e4}] fc pm
    list [near [dict get $figures pm_min_deg] $pm 0.5] \
        [near [dict get $figures pm_deg] $pm 0.5] \
        [dict get $figures pm_min_bg_na] \
        [dict get $figures amp_gain_min_bg_na] \
        [expr {[dict get $figures pm_100p_deg] > [dict get $figures pm_300p_deg]}]
} -cleanup {
    file delete -force $scratch
} -result {ok ok 10 10 1}

test loop-post-4 {no phase crossover: attenuation at the most lagging phase} -setup {
    loop_folder $scratch {100p {2e4} 61.0 300p {2e4} 62.0 1n {2e4} 63.0 10n {2e4} 64.0}
} -body {
    set figures [loop_run_post $scratch]
    lassign [expected_margin {2e4}] fc pm
    list [near [dict get $figures pm_deg] $pm 0.5] [dict get $figures gm_found] \
        [near [dict get $figures gm_db] [expr {-[model_db {2e4} 1e8]}] 0.01]
} -cleanup {
    file delete -force $scratch
} -result {ok 0 ok}

test loop-post-5 {a capacitor bridging the break changes nothing} -setup {
    loop_folder $scratch $worst_first
    write_background $scratch 10n {2e4 1e6} 70.0 0.5e-12
} -body {
    # The break is a short in the closed loop, so a capacitor across it
    # carries no current and must leave the loop gain as it was. A voltage
    # injection alone would read (y12 + y22)/(y11 + y21) and move.
    set figures [loop_run_post $scratch]
    lassign [expected_margin {2e4 1e6}] fc pm
    list [near [dict get $figures fc_hz] $fc [expr {0.02 * $fc}]] \
        [near [dict get $figures pm_deg] $pm 0.5]
} -cleanup {
    file delete -force $scratch
} -result {ok ok}

proc flat_background {folder label vpl} {
    set voltage {}
    set current {}
    for {set i 0} {$i <= 220} {incr i} {
        set f [expr {1e-3 * 10.0 ** ($i / 20.0)}]
        lappend voltage [list $f $vpl 0.0 -1.28 0.0 0.02 0.0]
        lappend current [list $f 0.0 0.0]
    }
    write_rows [file join $folder loop_${label}_voltage.txt] \
        {frequency vpl_re vpl_im v1_re v1_im pd_re pd_im} $voltage
    write_rows [file join $folder loop_${label}_current.txt] {frequency inj_re inj_im} $current
}

test loop-post-6 {loop gain below 0 dB at one background fails and names it} -setup {
    loop_folder $scratch $worst_first
    # vpl of -0.001 V per volt injected is a loop gain of -60 dB
    flat_background $scratch 300p -0.001
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*at 300p*never falls through 0 dB*}

test loop-post-7 {missing current run fails} -setup {
    loop_folder $scratch $worst_first
    file delete [file join $scratch loop_1n_current.txt]
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*cannot read table*loop_1n_current.txt*}

test loop-post-8 {garbled value fails} -setup {
    loop_folder $scratch $worst_first
    set path [file join $scratch loop_10n_voltage.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 5 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 5] {\1nan}]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*loop_10n_voltage.txt line 6: nan in column vpl_re*}

test loop-post-9 {runs on different frequencies fail} -setup {
    loop_folder $scratch $worst_first
    set path [file join $scratch loop_1n_current.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*at 1n: measure: injection_margin: the two injection runs have different frequencies}

test loop-post-10 {missing column fails} -setup {
    loop_folder $scratch $worst_first
    set rows {}
    for {set i 0} {$i <= 220} {incr i} {
        lappend rows [list [expr {1e-3 * 10.0 ** ($i / 20.0)}] 0.0]
    }
    write_rows [file join $scratch loop_100p_current.txt] {frequency inj_re} $rows
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*no column inj_im*}

test loop-post-11 {missing operating point fails} -setup {
    loop_folder $scratch $worst_first
    write_op $scratch [string map {"vdd_10n 1.08\n" ""} $op_text]
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*loop_op.txt has no value for vdd_10n*}

# Loop deck

proc subckt_lines {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {$inside && $line ne "" && ![string match {\**} $line]} {
            lappend lines [regsub -all {\s+} $line " "]
        }
    }
    error "no subcircuit $name in $path"
}

test loop-deck-1 {loop_pixel is ardlam_pixel apart from the break} -body {
    set root [file dirname $here]
    set pixel [subckt_lines [file join $root spice ardlam_pixel.spice] ardlam_pixel]
    set loop {}
    foreach line [subckt_lines [file join $root benches loop.sp] loop_pixel] {
        if {[regexp {^[vi]inj } $line]} {
            continue
        }
        if {[string match "xfront *" $line]} {
            set line [string map {" VPLG " " VPL "} $line]
        }
        lappend loop $line
    }
    expr {[lsort $loop] eq [lsort $pixel] ? "same" : "pixel: $pixel\nloop: $loop"}
} -result same

# Keep only the rows of both runs of one background between low and high Hz
proc trim_background {folder label low high} {
    foreach run {voltage current} {
        set path [file join $folder loop_${label}_$run.txt]
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set kept [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            set f [lindex $line 0]
            if {$f >= $low && $f <= $high} {
                lappend kept $line
            }
        }
        set channel [open $path w]
        puts $channel [join $kept \n]
        close $channel
    }
}

test loop-post-13 {a sweep that ends within a decade of the crossover fails} -setup {
    loop_folder $scratch $worst_first
    lassign [expected_margin {2e4 3e5}] fc
    trim_background $scratch 1n 0.0 [expr {5.0 * $fc}]
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*at 1n: measure: injection_margin: the sweep ends at * Hz, less than a decade above the crossover at * Hz}

test loop-post-14 {a sweep that starts above 10 Hz fails} -setup {
    loop_folder $scratch $worst_first
    trim_background $scratch 10n 20.0 1e9
} -body {
    loop_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*at 10n: the sweep starts at 22.3* Hz, above the 10 Hz where the amplifier gain is read}

test loop-post-12 {unset SIGNOFF_DIR fails} -body {
    exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $scripts post_loop.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
