# Tests of the plot data for doc/plots

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases plots]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts plot_data.tcl]
source [file join $here helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_plots_[pid]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Step records

test step-1 {change from the level at the step, in ms and mV} -body {
    set result [plots::step_response [measure::read_table [file join $cases step.txt]] out 100e-6]
    set rows [dict get $result rows]
    list [dict get $result level_v] [near [dict get $result peak_mv] 40.0 1e-9] [llength $rows] \
        [near [lindex $rows 1 0] 0.01 1e-12] [near [lindex $rows end 0] 1.0 1e-12] \
        [near [lindex $rows end 1] 4.0 1e-9]
} -result {0.3 ok 4 ok ok ok}

test step-3 {down step keeps its sign} -body {
    set table [dict create time {0 1e-4 2e-4 3e-4} out {0.3 0.3 0.26 0.29}]
    near [dict get [plots::step_response $table out 100e-6] peak_mv] -40.0 1e-9
} -result ok

test step-4 {record that starts after the step fails} -body {
    plots::step_response [measure::read_table [file join $cases step_late.txt]] out 100e-6
} -returnCodes error -match glob -result {*100e-6 lies outside 0.0002 to 0.0004}

test step-5 {missing column fails} -body {
    plots::step_response [measure::read_table [file join $cases step.txt]] out0 100e-6
} -returnCodes error -match glob -result {*no column out0*}

test step-6 {samples after the step only, for a log axis} -body {
    set rows [plots::after_step [measure::read_table [file join $cases step.txt]] v1 100e-6]
    list [llength $rows] [near [lindex $rows 0 0] 0.01 1e-12]
} -result {3 ok}

# High-pass corner

test tau-1 {tau of a first-order high-pass at 20 Hz} -body {
    set freqs [log_sweep 1e-3 1e6 20]
    set result [plots::highpass_tau [dict create frequency $freqs mag_db [highpass_db $freqs 20.0]]]
    list [near_relative [dict get $result fhp_hz] 20.0 0.02] \
        [near_relative [dict get $result tau_s] [expr {1.0 / (2.0 * $pi * 20.0)}] 0.02]
} -result {ok ok}

test tau-2 {table without mag_db fails} -body {
    plots::highpass_tau [dict create frequency {1 10 100} gain_db {0 1 2}]
} -returnCodes error -match glob -result {*no column mag_db*}

# Operating points of the VM sweep

test points-1 {points with an unadapted one} -body {
    set points [plots::read_points [file join $cases points.txt]]
    list [llength $points] [lmap point $points {dict get $point adapted}] \
        [dict get [lindex $points 1] offset_mv] [dict get [lindex $points 2] point]
} -result {3 {1 0 1} -41.5 im_mid}

test points-2 {nan offset fails} -body {
    plots::read_points [file join $cases points_garbled.txt]
} -returnCodes error -match glob -result {*points_garbled.txt line 3: expected a point, two numbers and 0 or 1*}

test points-3 {missing header fails} -body {
    plots::read_points [file join $cases points_no_header.txt]
} -returnCodes error -match glob -result {*has no header*}

test points-4 {header alone fails} -body {
    plots::read_points [file join $cases points_empty.txt]
} -returnCodes error -match glob -result {*points_empty.txt has no points}

test points-5 {missing file fails} -body {
    plots::read_points [file join $cases absent.txt]
} -returnCodes error -match glob -result {*cannot read*absent.txt}

# Edge-time sweep

test peak-1 {up peak from the level at the step, and its time} -body {
    set table [dict create time {0 1e-4 2e-4 3e-4 4e-4 5e-4 6e-4 7e-4 8e-4} \
        out {0.3 0.3 0.32 0.34 0.33 0.31 0.30 0.30 0.30}]
    set result [plots::edge_peak $table out 1e-4 8e-4 up]
    list [near [dict get $result peak_mv] 40.0 1e-9] [dict get $result t_peak_s] [dict get $result level_v]
} -result {ok 3e-4 0.3}

test peak-2 {down peak is positive, and an up peak is not read from it} -body {
    set table [dict create time {0 1e-4 2e-4 3e-4 4e-4 5e-4 6e-4 7e-4 8e-4} \
        out {0.3 0.3 0.28 0.27 0.29 0.305 0.30 0.30 0.30}]
    list [near [dict get [plots::edge_peak $table out 1e-4 8e-4 down] peak_mv] 30.0 1e-9] \
        [near [dict get [plots::edge_peak $table out 1e-4 8e-4 up] peak_mv] 5.0 1e-9]
} -result {ok ok}

test peak-3 {a response still growing in the last quarter fails} -body {
    set table [dict create time {0 1e-4 2e-4 3e-4 4e-4 5e-4 6e-4 7e-4 8e-4} \
        out {0.3 0.3 0.31 0.32 0.33 0.34 0.35 0.36 0.37}]
    plots::edge_peak $table out 1e-4 8e-4 up
} -returnCodes error -match glob -result {*the up peak at 8e-4 s lies in the last quarter*}

test peak-4 {a record cut before its stop time fails} -body {
    set table [dict create time {0 1e-4 2e-4 3e-4} out {0.3 0.3 0.34 0.32}]
    plots::edge_peak $table out 1e-4 8e-4 up
} -returnCodes error -match glob -result {*check_stop: the record ends at 3e-4 s*}

test peak-5 {unknown direction fails} -body {
    plots::edge_peak [dict create time {0 1e-4 2e-4} out {0.3 0.3 0.3}] out 1e-4 2e-4 sideways
} -returnCodes error -match glob -result {*direction must be up or down*}

test runs-1 {runs of the sweep} -body {
    set runs [plots::read_runs [file join $cases edges_runs.txt]]
    list [llength $runs] [dict get [lindex $runs 1] direction] [dict get [lindex $runs 2] edge] \
        [dict get [lindex $runs 3] t_stop]
} -result {4 down 1m 0.0041}

test runs-2 {a garbled direction fails} -body {
    plots::read_runs [file join $cases edges_runs_garbled.txt]
} -returnCodes error -match glob -result {*edges_runs_garbled.txt line 3: expected up or down, an edge name and two numbers*}

test runs-3 {points in place of runs fail} -body {
    plots::read_runs [file join $cases points.txt]
} -returnCodes error -match glob -result {*has no header 'direction edge edge_s t_stop'}

# Mismatch samples

test peaks-1 {peak of every sample folder, nominal run left out} -body {
    plots::sample_peaks [file join $cases samples] tt
} -result {tt_sample_1 41.3506 tt_sample_2 38.75 tt_sample_10 40.2}

test peaks-2 {sample log without peak_mv fails} -body {
    plots::sample_peaks [file join $cases broken] tt
} -returnCodes error -match glob -result {*tt_sample_2/run.log has no line 'peak_mv = number'}

test peaks-3 {nan peak fails} -body {
    plots::sample_peaks [file join $cases garbled] tt
} -returnCodes error -match glob -result {*peak_mv 'nan' is not a finite number}

test peaks-4 {folder without samples fails} -body {
    plots::sample_peaks [file join $cases samples] ss_cold
} -returnCodes error -match glob -result {*holds no ss_cold_sample_* folders}

test peaks-5 {two peak lines fail} -setup {
    file mkdir $scratch
    set channel [open [file join $scratch run.log] w]
    puts $channel "peak_mv = 40.1\npeak_mv = 39.0"
    close $channel
} -body {
    plots::log_peak [file join $scratch run.log]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*has 2 lines 'peak_mv = number'}

# Histogram and summary

test histogram-1 {bins of 0.5 mV with an empty one between} -body {
    plots::histogram {38.75 38.9 40.2 41.3506} 0.5
} -result {{38.75 2} {39.25 0} {39.75 0} {40.25 1} {40.75 0} {41.25 1}}

test histogram-2 {no values fail} -body {
    plots::histogram {} 0.5
} -returnCodes error -match glob -result {*no values}

test histogram-3 {non-number fails} -body {
    plots::histogram {40.1 none} 0.5
} -returnCodes error -match glob -result {*histogram value must be a number*}

test summary-1 {mean and sample sigma} -body {
    lassign [plots::mean_sigma {38.0 40.0 42.0}] mean sigma
    list [near $mean 40.0 1e-12] [near $sigma 2.0 1e-12]
} -result {ok ok}

# Data files

test blocks-1 {blocks apart by two blank lines, each with its title} -setup {
    file mkdir $scratch
} -body {
    plots::write_blocks [file join $scratch out.dat] "x y" {first {{1 2} {3 4}} second {{5 6.5}}}
    read_text [file join $scratch out.dat]
} -cleanup {
    file delete -force $scratch
} -result "# first\n# x y\n1 2\n3 4\n\n\n# second\n# x y\n5 6.5\n\n\n"

test blocks-2 {empty block fails and writes nothing} -setup {
    file mkdir $scratch
} -body {
    catch {plots::write_blocks [file join $scratch out.dat] "x y" {first {{1 2}} second {}}} message
    list $message [file exists [file join $scratch out.dat]]
} -cleanup {
    file delete -force $scratch
} -result [list "plots: block 'second' of [file join $scratch out.dat] is empty" 0]

# The tau table from a VM sweep folder

proc tau_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases points.txt] [file join $folder tau_points.txt]
    set freqs [log_sweep 1e-3 1e6 20]
    write_table [file join $folder tau_0.05u.txt] {frequency mag_db} [list $freqs [highpass_db $freqs 1000.0]]
    write_table [file join $folder tau_im_mid.txt] {frequency mag_db} [list $freqs [highpass_db $freqs 700.0]]
}

proc run_tables {args} {
    exec [info nameofexecutable] [file join $::scripts plot_tables.tcl] {*}$args
}

test tables-1 {unadapted point is listed and left out of the curve} -setup {
    tau_folder [file join $scratch tt]
} -body {
    run_tables tau [file join $scratch tau.dat] [file join $scratch left.txt] tt [file join $scratch tt]
    set blocks [regexp -all -inline -line {^# tt \w+$} [read_text [file join $scratch tau.dat]]]
    list $blocks [string trim [read_text [file join $scratch left.txt]]] \
        [regexp -line {^10 } [read_text [file join $scratch tau.dat]]]
} -cleanup {
    file delete -force $scratch
} -result {{{# tt grid} {# tt settings}} {tt 10u (10 uA): V1 - VPL = -41.5 mV} 0}

test tables-2 {adapted point without its sweep fails} -setup {
    tau_folder [file join $scratch tt]
    file delete [file join $scratch tt tau_im_mid.txt]
} -body {
    run_tables tau [file join $scratch tau.dat] [file join $scratch left.txt] tt [file join $scratch tt]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*cannot read table*tau_im_mid.txt*}

test tables-3 {histogram data from sample logs} -setup {
    file mkdir $scratch
} -body {
    set output [run_tables spread [file join $scratch spread.dat] [file join $cases samples] tt]
    list $output [string trim [read_text [file join $scratch spread.dat]]]
} -cleanup {
    file delete -force $scratch
} -result [list "spread tt: 3 samples, mean 40.10 mV, sigma 1.30 mV, least 38.75 mV, greatest 41.35 mV" \
    "# tt mismatch samples\n# peak_mv_bin_centre samples\n38.75 1\n39.25 0\n39.75 0\n40.25 1\n40.75 0\n41.25 1"]

# A linear rise over the edge to the peak, then a return to 2 mV above the
# level before the step
proc edge_record {path t_step edge t_stop dt peak_mv sense} {
    set times {}
    set out {}
    set count [expr {round($t_stop / $dt)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $dt}]
        if {$t <= $t_step} {
            set change 0.0
        } elseif {$t <= $t_step + $edge} {
            set change [expr {$peak_mv * ($t - $t_step) / $edge}]
        } else {
            set change [expr {2.0 + ($peak_mv - 2.0) * exp(-($t - $t_step - $edge) / 2e-4)}]
        }
        lappend times $t
        lappend out [expr {0.3667 + $sense * 1e-3 * $change}]
    }
    write_table $path {time out v1} [list $times $out $out]
}

proc edges_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases edges_runs.txt] [file join $folder edges_runs.txt]
    set channel [open [file join $folder edges_meta.txt] w]
    puts $channel "t_step 1e-4"
    close $channel
    edge_record [file join $folder edges_up_10u.txt] 1e-4 1e-5 0.00212 1e-6 43.0 1
    edge_record [file join $folder edges_down_10u.txt] 1e-4 1e-5 0.00212 1e-6 44.0 -1
    edge_record [file join $folder edges_up_1m.txt] 1e-4 1e-3 0.0041 1e-5 11.0 1
    edge_record [file join $folder edges_down_1m.txt] 1e-4 1e-3 0.0041 1e-5 13.0 -1
}

test tables-5 {peak against edge time, a row an edge} -setup {
    edges_folder [file join $scratch mid]
} -body {
    run_tables edges [file join $scratch edges.dat] mid [file join $scratch mid]
    string trim [read_text [file join $scratch edges.dat]]
} -cleanup {
    file delete -force $scratch
} -result "# mid\n# edge_us up_mv down_mv\n10 43 44\n1000 11 13"

test tables-6 {an edge without its down step fails} -setup {
    edges_folder [file join $scratch mid]
    set channel [open [file join $scratch mid edges_runs.txt] w]
    puts $channel "direction edge edge_s t_stop\nup 10u 1E-05 0.00212\nup 1m 0.001 0.0041\ndown 1m 0.001 0.0041"
    close $channel
} -body {
    run_tables edges [file join $scratch edges.dat] mid [file join $scratch mid]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*edges: mid has no down step with a 1E-05 s edge*}

test tables-7 {a missing record fails} -setup {
    edges_folder [file join $scratch mid]
    file delete [file join $scratch mid edges_down_1m.txt]
} -body {
    run_tables edges [file join $scratch edges.dat] mid [file join $scratch mid]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*edges: mid edges_down_1m.txt: measure: cannot read table*}

test tables-4 {unknown data set fails} -body {
    run_tables bode [file join $scratch x.dat]
} -returnCodes error -match glob -result {*usage: plot_tables.tcl*}

cleanupTests
