# Tests of the waveform measurements and the adapt post script

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts measure.tcl]

source [file join $here helpers.tcl]

# Tables

test read-1 {ngspice wrdata file reads into columns} -body {
    set table [measure::read_table [file join $cases good.txt]]
    list [dict keys $table] [measure::column $table v1] [lindex [measure::column $table time] 2]
} -result {{time v1 out} {0.5 0.51 0.52} 2e-6}

test read-2 {missing file fails} -body {
    measure::read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {*cannot read table*absent.txt}

test read-3 {empty file fails} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

test read-4 {file without header fails} -body {
    measure::read_table [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt line 1: no header*}

test read-5 {header alone fails} -body {
    measure::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt has 0 data rows*}

test read-6 {ragged row fails} -body {
    measure::read_table [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*ragged.txt line 3: 2 fields where the header has 3}

test read-7 {non-number fails} -body {
    measure::read_table [file join $cases not_number.txt]
} -returnCodes error -match glob -result {*not_number.txt line 3: 5.1000x000e-01 in column v1*}

test read-8 {nan fails} -body {
    measure::read_table [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 3: nan in column v1*}

test read-9 {two rows fail} -body {
    measure::read_table [file join $cases two_rows.txt]
} -returnCodes error -match glob -result {*two_rows.txt has 2 data rows*}

test read-10 {repeated column name fails} -body {
    measure::read_table [file join $cases duplicate.txt]
} -returnCodes error -match glob -result {*duplicate.txt line 1: column v1 appears twice}

test read-11 {missing column fails} -body {
    measure::column [measure::read_table [file join $cases good.txt]] vb
} -returnCodes error -match glob -result {*no column vb*time v1 out*}

# Interpolation

test interp-1 {between two samples} -body {
    list [near [measure::interp {0 1e-4 2e-4} {0.3 0.3 0.5} 150e-6] 0.4 1e-12] \
        [near [measure::interp {0 1 2} {0 10 30} 1.5] 20.0 1e-12]
} -result {ok ok}

test interp-2 {past a repeated abscissa the later sample holds} -body {
    near [measure::interp {0 1 1 2} {0 5 7 9} 1.5] 8.0 1e-12
} -result ok

test interp-3 {a point outside the table fails} -body {
    measure::interp {0 1 2} {0 10 20} 2.5
} -returnCodes error -match glob -result {*2.5 lies outside 0 to 2}

test interp-4 {a falling abscissa fails} -body {
    measure::interp {0 2 1 3} {0 1 2 3} 2.5
} -returnCodes error -match glob -result {*abscissa falls at 1}

# Adaptation time constant

test tau-1 {up swing, 5 ms recovery after a clipped plateau} -body {
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 700 1e-4] times values
    set result [measure::adapt_tau $times $values 0.01005]
    list [near_relative [dict get $result tau] 5e-3 0.02] [dict get $result swing] \
        [dict get $result extreme] [near [dict get $result t_extreme] 0.0101 1e-9] \
        [near [dict get $result t_start] 0.018 1e-9] [near [dict get $result start_level] 0.40 1e-12] \
        [near [dict get $result final] 0.50 1e-4]
} -result {ok up 0.75 ok ok ok ok}

test tau-2 {down swing, 5 ms recovery after a clipped plateau} -body {
    lassign [recovery 0.60 0.20 0.50 5e-3 100 180 700 1e-4] times values
    set result [measure::adapt_tau $times $values 0.01005]
    list [near_relative [dict get $result tau] 5e-3 0.02] [dict get $result swing] \
        [near [dict get $result extreme] 0.20 0] [near [dict get $result t_start] 0.018 1e-9]
} -result {ok down ok ok}

test tau-3 {down swing that settles above the pre-step level} -body {
    lassign [recovery 0.50 0.30 0.62 5e-3 100 180 700 1e-4] times values
    set result [measure::adapt_tau $times $values 0.01005]
    list [near_relative [dict get $result tau] 5e-3 0.02] [dict get $result swing]
} -result {ok down}

test tau-4 {pre-step level is the mean of the last tenth before the step} -body {
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 700 1e-4] times values
    lset values 95 0.45
    set result [measure::adapt_tau $times $values 0.01005]
    near [dict get $result start_level] [expr {0.40 + 0.05 / 10}] 1e-9
} -result ok

test tau-droop {time constant starts where a drooping clip leaves the 2 mV band} -body {
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 700 1e-4 0.005] times values
    set result [measure::adapt_tau $times $values 0.01005]
    set final [lindex $values end]
    set target [expr {0.75 + (1.0 - exp(-1.0)) * ($final - 0.75)}]
    set t_cross [expr {0.018 + 5e-3 * log((0.745 - $final) / ($target - $final))}]
    list [near [dict get $result t_start] 0.0132 1e-9] \
        [near_relative [dict get $result tau] [expr {$t_cross - 0.0132}] 0.02]
} -result {ok ok}

test tau-5 {record that ends on the plateau fails} -body {
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 170 1e-4] times values
    measure::adapt_tau $times $values 0.01005
} -returnCodes error -match glob -result {*no 63 % recovery*}

test tau-6 {record that ends two time constants after release fails} -body {
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 281 1e-4] times values
    measure::adapt_tau $times $values 0.01005
} -returnCodes error -match glob -result {*record ends*five*}

test tau-7 {step after the last sample fails} -body {
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 700 1e-4] times values
    measure::adapt_tau $times $values 1.0
} -returnCodes error -match glob -result {*no sample after the step*}

test tau-8 {unequal lengths fail} -body {
    measure::adapt_tau {0 1 2 3} {0 1 2} 0.5
} -returnCodes error -match glob -result {*4 abscissae against 3 values}

# The 63 % point falls tau after the release, so a time constant of 10.5
# samples leaves ten samples strictly between the two and 9.5 leaves nine.
test tau-9 {coarsely sampled exponential fails} -body {
    lassign [recovery 0.40 0.75 0.50 9.5e-3 10 18 200 1e-3] times values
    measure::adapt_tau $times $values 0.01005
} -returnCodes error -match glob -result {*adapt_tau: 9 samples between the start of the recovery at 0.018* s and its 63 % point*at least 10*}

test tau-10 {ten samples before the 63 % point pass} -body {
    lassign [recovery 0.40 0.75 0.50 10.5e-3 10 18 200 1e-3] times values
    near_relative [dict get [measure::adapt_tau $times $values 0.01005] tau] 10.5e-3 0.02
} -result ok

# Recovery figures

# 1 us samples, step at 0.1 ms, release at 0.2 ms, 5 ms record
proc plain_record {pre clip final tau} {
    return [recovery $pre $clip $final $tau 100 200 5001 1e-6]
}

proc overshoot_record {pre clip final overshoot} {
    return [overshoot_recovery $pre $clip $final $overshoot 5e-6 200e-6 100 200 5001 1e-6]
}

test blind-1 {exponential approach from above} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    set expected [expr {0.2e-3 + 100e-6 * log(0.25 / 3e-3) - 0.1e-3}]
    near [measure::blind_time $times $values 0.1e-3 [lindex $values end] 3e-3] $expected 1e-8
} -result ok

test blind-2 {exponential approach from below} -body {
    lassign [plain_record 0.60 0.20 0.50 100e-6] times values
    set expected [expr {0.2e-3 + 100e-6 * log(0.30 / 3e-3) - 0.1e-3}]
    near [measure::blind_time $times $values 0.1e-3 [lindex $values end] 3e-3] $expected 1e-8
} -result ok

test blind-3 {an overshoot keeps the pixel blind until its own return} -body {
    lassign [overshoot_record 0.40 0.75 0.50 0.053] times values turn
    set expected [expr {$turn + 200e-6 * log(0.053 / 3e-3) - 0.1e-3}]
    near [measure::blind_time $times $values 0.1e-3 [lindex $values end] 3e-3] $expected 1e-8
} -result ok

test blind-4 {values that never leave the band give zero} -body {
    lassign [plain_record 0.500 0.502 0.5005 100e-6] times values
    measure::blind_time $times $values 0.1e-3 [lindex $values end] 3e-3
} -result 0.0

test blind-5 {a record cut while still settling fails} -body {
    lassign [recovery 0.40 0.75 0.50 1e-3 100 200 1001 1e-6] times values
    measure::blind_time $times $values 0.1e-3 [lindex $values end] 3e-3
} -returnCodes error -match glob -result {*still move by*last quarter*}

test blind-6 {a final value the record never reaches fails} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    measure::blind_time $times $values 0.1e-3 0.51 3e-3
} -returnCodes error -match glob -result {*last sample 0.5 is outside 0.51 +- 3e-3}

test blind-7 {step outside the record and a band of zero fail} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    list [catch {measure::blind_time $times $values 0.01 0.5 3e-3} message] $message \
        [catch {measure::blind_time $times $values 0.1e-3 0.5 0} message] $message
} -match glob -result {1 {*step at 0.01 lies outside the record*} 1 {*band 0 is not positive}}

test tail-1 {time constant of a plain exponential, from 50 mV on} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    set result [measure::tail_tau $times $values 0.2e-3 [lindex $values end] 50e-3 1e-3]
    set t_fifty [expr {0.2e-3 + 100e-6 * log(0.25 / 50e-3)}]
    list [near_relative [dict get $result tau] 100e-6 1e-3] \
        [expr {[dict get $result t_start] >= $t_fifty && [dict get $result t_start] < $t_fifty + 1e-6}] \
        [expr {abs([dict get $result start_deviation]) <= 50e-3}]
} -result {ok 1 1}

test tail-2 {the same approached from below} -body {
    lassign [plain_record 0.60 0.20 0.50 100e-6] times values
    near_relative [dict get [measure::tail_tau $times $values 0.2e-3 [lindex $values end] 50e-3 1e-3] tau] 100e-6 1e-3
} -result ok

test tail-3 {after an overshoot the return is fitted, not the fall} -body {
    lassign [overshoot_record 0.40 0.75 0.50 0.030] times values turn
    set result [measure::tail_tau $times $values 0.2e-3 [lindex $values end] 50e-3 1e-3]
    list [near_relative [dict get $result tau] 200e-6 1e-3] [near [dict get $result t_start] $turn 1.5e-6] \
        [near [dict get $result start_deviation] -0.030 1e-6]
} -result {ok ok ok}

test tail-4 {the return from a downward swing's overshoot} -body {
    lassign [overshoot_record 0.60 0.20 0.50 -0.020] times values turn
    set result [measure::tail_tau $times $values 0.2e-3 [lindex $values end] 50e-3 1e-3]
    list [near_relative [dict get $result tau] 200e-6 1e-3] [near [dict get $result start_deviation] 0.020 1e-6]
} -result {ok ok}

test tail-9 {a crossing through an exact zero still counts} -body {
    # a fast swing to 30 mV below final through one sample on it, then an
    # exponential return from that far side
    lassign [overshoot_record 0.40 0.75 0.50 0.030] times values turn
    set final [lindex $values end]
    set index [expr {round(0.2e-3 / 1e-6) + 1}]
    while {[lindex $values $index] > $final} {
        incr index
    }
    lset values [expr {$index - 1}] $final
    set result [measure::tail_tau $times $values 0.2e-3 $final 50e-3 1e-3]
    list [near_relative [dict get $result tau] 200e-6 1e-3] [near [dict get $result t_start] $turn 1.5e-6]
} -result {ok ok}

test tail-5 {a coarse tail fails} -body {
    lassign [recovery 0.40 0.75 0.50 100e-6 1 3 200 40e-6] times values
    measure::tail_tau $times $values 120e-6 [lindex $values end] 50e-3 1e-3
} -returnCodes error -match glob -result {*tail_tau: 9 samples between 50e-3 and 1e-3 from 0.5*at least 10*}

test tail-6 {a record that ends outside the inner band fails} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    measure::tail_tau $times $values 0.2e-3 0.505 50e-3 1e-3
} -returnCodes error -match glob -result {*record ends*outside the inner band 1e-3}

test tail-7 {a record shorter than five time constants after the tail starts fails} -body {
    lassign [recovery 0.40 0.75 0.50 100e-6 100 200 650 1e-6] times values
    measure::tail_tau $times $values 0.2e-3 [lindex $values end] 50e-3 1e-3
} -returnCodes error -match glob -result {*less than five time constants*}

test tail-8 {bands in the wrong order fail} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    measure::tail_tau $times $values 0.2e-3 0.50 1e-3 50e-3
} -returnCodes error -match glob -result {*0 < inner < outer*}

test overshoot-1 {up swing that falls 53 mV past final} -body {
    lassign [overshoot_record 0.40 0.75 0.50 0.053] times values
    near [measure::overshoot $times $values 0.101e-3 [lindex $values end] up] 0.053 1e-6
} -result ok

test overshoot-2 {down swing that rises 30 mV past final} -body {
    lassign [overshoot_record 0.60 0.20 0.50 -0.030] times values
    near [measure::overshoot $times $values 0.101e-3 [lindex $values end] down] 0.030 1e-6
} -result ok

test overshoot-3 {recoveries that never pass final give zero} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times up
    lassign [plain_record 0.60 0.20 0.50 100e-6] times down
    list [measure::overshoot $times $up 0.101e-3 [lindex $up end] up] \
        [measure::overshoot $times $down 0.101e-3 [lindex $down end] down]
} -result {0.0 0.0}

test overshoot-4 {the level before the extreme does not count} -body {
    # before the step V1 sits 100 mV under the final value
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    list [measure::overshoot $times $values 0.101e-3 [lindex $values end] up] \
        [near [measure::overshoot $times $values 0 [lindex $values end] up] 0.1 1e-9]
} -result {0.0 ok}

test overshoot-5 {the swing sets the side that counts} -body {
    # read as a down swing, the up record's clip counts as going past final
    lassign [overshoot_record 0.40 0.75 0.50 0.053] times values
    near [measure::overshoot $times $values 0.101e-3 [lindex $values end] down] 0.25 1e-9
} -result ok

test overshoot-6 {an unknown swing and an extreme outside the record fail} -body {
    lassign [plain_record 0.40 0.75 0.50 100e-6] times values
    list [catch {measure::overshoot $times $values 0.101e-3 0.5 sideways} message] $message \
        [catch {measure::overshoot $times $values 1.0 0.5 up} message] $message
} -match glob -result {1 {*swing must be up or down, got 'sideways'} 1 {*extreme at 1.0 lies outside the record*}}

test recovery-garbled {garbled or missing samples fail in every recovery figure} -body {
    set times {0 1e-3 2e-3 3e-3 4e-3}
    set garbled {0.5 0.6 nan 0.5 0.5}
    list [catch {measure::blind_time $times $garbled 1e-3 0.5 3e-3} message] $message \
        [catch {measure::tail_tau $times [lrange $garbled 0 3] 1e-3 0.5 50e-3 1e-3} message] $message \
        [catch {measure::overshoot $times $garbled 1e-3 0.5 up} message] $message \
        [catch {measure::max_step {0 1 x 3} 0 3} message] $message
} -match glob -result {1 {*blind_time: non-finite sample (2e-3, nan)} 1 {*tail_tau: 5 abscissae against 4 values} 1 {*overshoot: non-finite sample (2e-3, nan)} 1 {*max_step: non-numeric sample (x, x)}}

# Record coverage

test step-1 {widest spacing inside a span} -body {
    set times {0 1 2 3 6 7 8 12 13}
    list [measure::max_step $times 1.5 7] [measure::max_step $times 6 8] [measure::max_step $times 7.5 8.5] \
        [measure::max_step $times 0 13]
} -result {3 1 4 4}

test step-2 {a span outside the record fails} -body {
    list [catch {measure::max_step {0 1 2 3} 1 4} message] $message \
        [catch {measure::max_step {0 1 2 3} 2 2} message] $message
} -match glob -result {1 {*record from 0 to 3 does not cover 1 to 4} 1 {*span from 2 to 2 is empty}}

test step-3 {falling time fails} -body {
    measure::max_step {0 1 3 2 4} 0 4
} -returnCodes error -match glob -result {*time falls from 3 to 2}

test stop-1 {a record that reaches its stop time passes} -body {
    measure::check_stop {0 1e-3 0.1 0.2 0.3} 0.3
} -result {}

test stop-2 {a record cut short fails} -body {
    measure::check_stop {0 1e-3 0.1 0.2} 0.3
} -returnCodes error -match glob -result {*record ends at 0.2 s, not at the analysis stop time of 0.3 s}

test stop-3 {a garbled or missing stop time fails} -body {
    list [catch {measure::check_stop {0 1 2} 2ms} message] $message \
        [catch {measure::check_stop {0 1 2} 0} message] $message
} -match glob -result {1 {*stop time must be a number, got '2ms'} 1 {*stop time 0 is not positive}}

# High-pass corner

test hipass-1 {first-order high-pass at 20 points per decade} -body {
    set freqs [log_sweep 0.1 1e5 20]
    set result [measure::highpass $freqs [highpass_db $freqs 20.0]]
    list [near_relative [dict get $result fhp_hz] 20.0 0.02] \
        [near [dict get $result plateau_db] 0.0 0.01] [near [dict get $result peaking_db] 0.0 0.01]
} -result {ok ok ok}

test hipass-2 {band-pass with a flat floor and 6 dB of peaking} -body {
    set freqs [log_sweep 0.01 1e6 20]
    set mags [bandpass_db $freqs 20.0 12.0 5e4 2.0]
    set result [measure::highpass $freqs $mags]
    set g [expr {10.0 ** -0.3}]
    set expected [expr {20.0 * sqrt((144.0 * $g - 1.0) / (144.0 * (1.0 - $g)))}]
    set plateau [expr {20.0 * log10(12.0)}]
    set peaking [expr {[tcl::mathfunc::max {*}$mags] - $plateau}]
    list [near_relative [dict get $result fhp_hz] $expected 0.02] \
        [near [dict get $result plateau_db] $plateau 0.02] \
        [near [dict get $result peaking_db] $peaking 0.02] \
        [expr {[dict get $result peaking_db] > 5.0}] \
        [expr {[dict get $result f_plateau_hz] > 100.0 && [dict get $result f_plateau_hz] < 1e4}]
} -result {ok ok ok 1 1}

# Level difference between the grid points either side of 2 kHz
proc neighbour_balance {q fn} {
    lassign [bandpass_db [list [expr {10.0 ** 3.25}] [expr {10.0 ** 3.35}]] 20.0 12.0 $fn $q] below above
    return [expr {$below - $above}]
}

test hipass-6 {plateau is read below a sharp peak, not at it} -body {
    # Place the peak so that its two neighbours are level, where a central
    # slope reads zero at the maximum.
    set fn [bisect {neighbour_balance 3.0} 1.5e3 3e3]
    set freqs [log_sweep 0.01 1e6 20]
    set result [measure::highpass $freqs [bandpass_db $freqs 20.0 12.0 $fn 3.0]]
    list [near [dict get $result plateau_db] [expr {20.0 * log10(12.0)}] 0.5] \
        [expr {[dict get $result peaking_db] > 8.0}] \
        [expr {[dict get $result f_plateau_hz] > 50.0 && [dict get $result f_plateau_hz] < 1e3}]
} -result {ok 1 1}

test hipass-3 {midband gain over the flat floor} -body {
    set freqs [log_sweep 0.01 1e6 20]
    near_relative [measure::midband_gain $freqs [bandpass_db $freqs 20.0 12.0 5e4 2.0]] 12.0 0.01
} -result ok

test hipass-4 {sweep that starts above the corner fails} -body {
    set freqs [log_sweep 100.0 1e5 20]
    measure::highpass $freqs [highpass_db $freqs 20.0]
} -returnCodes error -match glob -result {*no -3 dB crossing below the plateau*}

test hipass-5 {falling response fails} -body {
    measure::highpass {1 10 100 1000} {0 -1 -5 -20}
} -returnCodes error -match glob -result {*never rises*}

test band-1 {band-pass from its floor past its roll-off passes} -body {
    set freqs [log_sweep 0.01 1e6 20]
    set result [measure::band_coverage $freqs [bandpass_db $freqs 20.0 12.0 5e4 0.9]]
    near [dict get $result plateau_db] [expr {20.0 * log10(12.0)}] 0.1
} -result ok

test band-2 {a sweep stopped before the roll-off fails} -body {
    set freqs [log_sweep 0.01 2e4 20]
    measure::band_coverage $freqs [bandpass_db $freqs 20.0 12.0 5e4 0.9]
} -returnCodes error -match glob -result {*ends at 1995*Hz without falling 3 dB under its plateau*again}

test band-3 {a sweep that starts above the corner fails} -body {
    set freqs [log_sweep 100.0 1e6 20]
    measure::band_coverage $freqs [bandpass_db $freqs 20.0 12.0 5e4 0.9]
} -returnCodes error -match glob -result {*starts at 100.0 Hz without falling 3 dB under its plateau*}

test band-4 {a sweep that starts above the floor fails} -body {
    set freqs [log_sweep 2.0 1e6 20]
    measure::band_coverage $freqs [bandpass_db $freqs 20.0 12.0 5e4 0.9]
} -returnCodes error -match glob -result {*moves by * dB over the lowest decade from 2.0 Hz*}

# The 1 nA middle-setting record of the hipass bench at tt, whole and cut
# after 119 frequencies, where it ends at 794 Hz below the plateau.
test band-5 {the bench's whole record passes and its corner reads 712 Hz} -body {
    set table [measure::read_table [file join $cases records hipass_mid_1n.txt]]
    set freqs [measure::column $table frequency]
    set mags [measure::column $table mag_db]
    measure::band_coverage $freqs $mags
    near [dict get [measure::highpass $freqs $mags] fhp_hz] 712.21 0.01
} -result ok

test band-6 {the bench's record cut at 794 Hz fails} -body {
    set table [measure::read_table [file join $cases records hipass_mid_1n_cut.txt]]
    measure::band_coverage [measure::column $table frequency] [measure::column $table mag_db]
} -returnCodes error -match glob -result {*ends at 794.3* Hz without falling 3 dB*}

# Loop margins

proc loop_db_at {a0 poles f} {
    return [loop_db $f $a0 $poles]
}

proc loop_phase_at {poles f} {
    return [expr {[loop_deg $f $poles] + 180.0}]
}

test loop-1 {two-pole loop gain} -body {
    set poles {100.0 1e5}
    lassign [loop_sweep [log_sweep 1.0 1e8 20] 1000.0 $poles] mags phases
    set result [measure::loop_margin [log_sweep 1.0 1e8 20] $mags $phases]
    set fc [bisect [list loop_db_at 1000.0 $poles] 1e3 1e7]
    set pm [expr {180.0 + [loop_deg $fc $poles]}]
    list [near_relative [dict get $result fc_hz] $fc 0.02] [near [dict get $result pm_deg] $pm 1.0] \
        [dict get $result gm_found] [dict exists $result gm_db] [expr {$pm > 40 && $pm < 60}]
} -result {ok ok 0 0 1}

test loop-2 {three-pole loop gain with a gain margin} -body {
    set poles {100.0 2e5 2e6}
    set freqs [log_sweep 1.0 1e8 20]
    lassign [loop_sweep $freqs 1000.0 $poles] mags phases
    set result [measure::loop_margin $freqs $mags $phases]
    set fc [bisect [list loop_db_at 1000.0 $poles] 1e3 1e7]
    set f180 [bisect [list loop_phase_at $poles] 1e4 1e8]
    list [near [dict get $result pm_deg] [expr {180.0 + [loop_deg $fc $poles]}] 1.0] \
        [dict get $result gm_found] [near [dict get $result gm_db] [expr {-[loop_db $f180 1000.0 $poles]}] 0.5] \
        [near_relative [dict get $result f180_hz] $f180 0.02]
} -result {ok 1 ok ok}

test loop-3 {wrapped phase and a start near -360 give the same margins} -body {
    set poles {100.0 2e5 2e6}
    set freqs [log_sweep 1.0 1e8 20]
    lassign [loop_sweep $freqs 1000.0 $poles] mags phases
    set reference [measure::loop_margin $freqs $mags $phases]
    set shifted {}
    foreach p $phases {
        lappend shifted [expr {$p - 360.0}]
    }
    set wrapped [measure::loop_margin $freqs $mags [wrap_phase $phases]]
    set low [measure::loop_margin $freqs $mags $shifted]
    list [near [dict get $wrapped pm_deg] [dict get $reference pm_deg] 1e-9] \
        [near [dict get $wrapped gm_db] [dict get $reference gm_db] 1e-9] \
        [near [dict get $low pm_deg] [dict get $reference pm_deg] 1e-9] \
        [near [dict get $low gm_db] [dict get $reference gm_db] 1e-9]
} -result {ok ok ok ok}

test loop-4 {loop gain with the feedback sign left in fails} -body {
    set poles {100.0 1e5}
    set freqs [log_sweep 1.0 1e8 20]
    lassign [loop_sweep $freqs 1000.0 $poles] mags phases
    set flipped {}
    foreach p $phases {
        lappend flipped [expr {$p + 180.0}]
    }
    measure::loop_margin $freqs $mags $flipped
} -returnCodes error -match glob -result {*expected near 0 for negative feedback}

test loop-5 {loop gain below 0 dB everywhere fails} -body {
    set poles {100.0 1e5}
    set freqs [log_sweep 1.0 1e8 20]
    lassign [loop_sweep $freqs 0.5 $poles] mags phases
    measure::loop_margin $freqs $mags $phases
} -returnCodes error -match glob -result {*never falls through 0 dB}

# Settling

proc settling {sign glitch_at} {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        set v [expr {1.0 + $sign * exp(-$t / 1e-3)}]
        if {$i == $glitch_at} {
            set v 0.95
        }
        lappend values $v
    }
    return [list $times $values]
}

test end-drift-1 {largest distance from the last sample over the record's last quarter} -body {
    # times 0 to 8 from t_from 0: the last quarter starts at 6
    list [measure::end_drift {0 1 2 3 4 5 6 7 8} {9 9 9 9 9 9 1.3 1.0 1.1} 0] \
        [measure::end_drift {0 1 2 3 4 5 6 7 8} {9 9 9 9 9 9 0.9 1.2 1.1} 0]
} -result {0.19999999999999996 0.20000000000000007}

test end-drift-2 {the quarter is counted from t_from, so an earlier swing is left out} -body {
    measure::end_drift {0 1 2 3 4 5 6 7 8} {5 5 5 5 5 5 5 1.0 1.0} 4
} -result 0.0

test end-drift-3 {a garbled sample fails} -body {
    measure::end_drift {0 1 2} {1.0 nan 1.0} 0
} -returnCodes error -match glob -result {*non-finite*}

test settle-1 {exponential approach from below} -body {
    lassign [settling -1 -1] times values
    near [measure::settle_time $times $values 1.0 0.01] [expr {1e-3 * log(100.0)}] 1.5e-6
} -result ok

test settle-2 {exponential approach from above} -body {
    lassign [settling 1 -1] times values
    near [measure::settle_time $times $values 1.0 0.01] [expr {1e-3 * log(100.0)}] 1.5e-6
} -result ok

test settle-3 {late excursion restarts the in-band run} -body {
    lassign [settling -1 7000] times values
    near [measure::settle_time $times $values 1.0 0.01] 7.001e-3 1e-12
} -result ok

test settle-4 {last sample out of band fails} -body {
    lassign [settling -1 10000] times values
    measure::settle_time $times $values 1.0 0.01
} -returnCodes error -match glob -result {*last sample 0.95 is outside*}

# Worst case and ratio

test worst-1 {minimum in both orders} -body {
    list [measure::worst {alpha 3.0 beta -1.5} min] [measure::worst {beta -1.5 alpha 3.0} min]
} -result {{beta -1.5} {beta -1.5}}

test worst-2 {maximum in both orders} -body {
    list [measure::worst {alpha 3.0 beta -1.5} max] [measure::worst {beta -1.5 alpha 3.0} max]
} -result {{alpha 3.0} {alpha 3.0}}

test worst-6 {empty name is a valid name} -body {
    list [measure::worst {{} 1.0 beta 2.0} max] [measure::worst {beta 2.0 {} 1.0} min]
} -result {{beta 2.0} {{} 1.0}}

test worst-3 {unknown mode fails} -body {
    measure::worst {alpha 3.0} mean
} -returnCodes error -match glob -result {*mode must be min or max*}

test worst-4 {non-number fails} -body {
    measure::worst {alpha 3.0 beta none} max
} -returnCodes error -match glob -result {*worst value of beta*}

test worst-5 {no values fail} -body {
    measure::worst {} max
} -returnCodes error -match glob -result {*no values}

test ratio-1 {larger over smaller in both orders} -body {
    list [measure::tau_ratio 2e-3 5e-3] [measure::tau_ratio 5e-3 2e-3]
} -result {2.5 2.5}

test ratio-2 {zero fails} -body {
    measure::tau_ratio 0 5e-3
} -returnCodes error -match glob -result {*must be positive*}

test ratio-3 {negative fails} -body {
    measure::tau_ratio 5e-3 -2e-3
} -returnCodes error -match glob -result {*must be positive*}

# Adapt post script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_measure_[pid]]

# Both records run to 0.1499 s in 0.1 ms steps, so fine_step is 0.1 ms here
set adapt_meta "t_up 0.01005\nt_down 0.02005\nt_stop 0.1499\nfine_step 1e-4\nfine_span 0.02\n"

proc adapt_folder {folder up_clip down_clip {meta ""}} {
    if {$meta eq ""} {
        set meta $::adapt_meta
    }
    file delete -force $folder
    file mkdir $folder
    lassign [recovery 0.40 $up_clip 0.50 5e-3 100 180 1500 1e-4] times v1
    foreach setting {slow mid fast} {
        write_adapt [file join $folder adapt_${setting}_up.txt] $times $v1 0.5
    }
    lassign [recovery 0.50 $down_clip 0.40 12e-3 200 280 1500 1e-4] times v1
    foreach setting {slow mid fast} {
        write_adapt [file join $folder adapt_${setting}_down.txt] $times $v1 0.25
    }
    set channel [open [file join $folder adapt_meta.txt] w]
    puts -nonewline $channel $meta
    close $channel
}

# VB as a straight line in V1, and OUT equal to V1 unless given
proc write_adapt {path times v1 slope {out {}}} {
    set vb {}
    foreach v $v1 {
        lappend vb [expr {0.1 + $slope * $v}]
    }
    if {$out eq ""} {
        set out $v1
    }
    write_table $path {time v1 vb out} [list $times $v1 $vb $out]
}

proc run_post {folder} {
    set script [file join $::scripts post_adapt.tcl]
    set figures [dict create]
    foreach line [split [exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            error "unparsed line '$line'"
        }
    }
    return $figures
}

# every value printed under one name, in order
proc printed_values {folder name} {
    set script [file join $::scripts post_adapt.tcl]
    set values {}
    foreach line [split [exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

test post-1 {adapt figures from a synthetic folder} -setup {
    adapt_folder $scratch 0.75 0.20
} -body {
    set figures [run_post $scratch]
    set blind_up [expr {1e3 * (0.018 + 5e-3 * log(0.25 / 3e-3) - 0.01005)}]
    # the down record ends 7.8 uV short of 0.40, and its band is about the last sample
    set short [expr {0.20 * exp(-(0.1499 - 0.028) / 12e-3)}]
    set blind_down [expr {1e3 * (0.028 + 12e-3 * log(0.20 / (3e-3 + $short)) - 0.02005)}]
    list [llength [dict keys $figures]] \
        [near_relative [dict get $figures tau_up_mid_ms] 5.0 0.02] \
        [near_relative [dict get $figures tau_down_fast_ms] 12.0 0.02] \
        [near_relative [dict get $figures tau_ratio] 2.4 0.02] \
        [dict get $figures v1_clip_high_slow_v] [dict get $figures v1_clip_low_slow_v] \
        [dict get $figures vb_high_mid_v] [dict get $figures vb_low_fast_v] \
        [near [dict get $figures blind_up_slow_ms] $blind_up 0.01] \
        [near [dict get $figures blind_down_mid_ms] $blind_down 0.01] \
        [near_relative [dict get $figures tail_up_fast_ms] 5.0 0.005] \
        [near_relative [dict get $figures tail_down_slow_ms] 12.0 0.005] \
        [dict get $figures overshoot_up_mid_mv] [dict get $figures overshoot_down_fast_mv]
} -cleanup {
    file delete -force $scratch
} -result {44 ok ok ok 0.75 0.2 0.475 0.15 ok ok ok ok 0 0}

test post-7 {an up record that falls 53 mV past final at one setting} -setup {
    adapt_folder $scratch 0.75 0.20
    lassign [overshoot_recovery 0.40 0.75 0.50 0.053 2e-3 4e-3 100 180 1500 1e-4] times v1 turn
    write_adapt [file join $scratch adapt_mid_up.txt] $times $v1 0.5
} -body {
    set figures [run_post $scratch]
    list [near [dict get $figures overshoot_up_mid_mv] 53.0 0.01] \
        [near_relative [dict get $figures tail_up_mid_ms] 4.0 0.005] \
        [near [dict get $figures blind_up_mid_ms] [expr {1e3 * ($turn + 4e-3 * log(0.053 / 3e-3) - 0.01005)}] 0.01] \
        [dict get $figures overshoot_up_slow_mv] [dict get $figures overshoot_down_mid_mv]
} -cleanup {
    file delete -force $scratch
} -result {ok ok ok 0 0}

test post-8 {a down record that rises 30 mV past final at one setting} -setup {
    adapt_folder $scratch 0.75 0.20
    lassign [overshoot_recovery 0.50 0.20 0.40 -0.030 2e-3 4e-3 200 280 1500 1e-4] times v1
    write_adapt [file join $scratch adapt_fast_down.txt] $times $v1 0.25
} -body {
    set figures [run_post $scratch]
    list [near [dict get $figures overshoot_down_fast_mv] 30.0 0.01] \
        [near_relative [dict get $figures tail_down_fast_ms] 4.0 0.005] \
        [dict get $figures overshoot_up_fast_mv] [dict get $figures overshoot_down_slow_mv]
} -cleanup {
    file delete -force $scratch
} -result {ok ok 0 0}

# OUT's own overshoot, while V1 recovers without one
test post-13 {OUT falls 40 mV past final after the step up and rises 25 mV after the step down} -setup {
    adapt_folder $scratch 0.75 0.20
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 1500 1e-4] times v1
    lassign [overshoot_recovery 0.40 0.75 0.50 0.040 2e-3 4e-3 100 180 1500 1e-4] times out
    write_adapt [file join $scratch adapt_mid_up.txt] $times $v1 0.5 $out
    lassign [recovery 0.50 0.20 0.40 12e-3 200 280 1500 1e-4] times v1
    lassign [overshoot_recovery 0.50 0.20 0.40 -0.025 2e-3 4e-3 200 280 1500 1e-4] times out
    write_adapt [file join $scratch adapt_fast_down.txt] $times $v1 0.25 $out
} -body {
    set figures [run_post $scratch]
    set largest [printed_values $scratch out_overshoot_mv]
    list [near [dict get $figures out_overshoot_up_mid_mv] 40.0 0.01] \
        [near [dict get $figures out_overshoot_down_fast_mv] 25.0 0.01] \
        [dict get $figures out_overshoot_down_mid_mv] [dict get $figures out_overshoot_up_fast_mv] \
        [dict get $figures overshoot_up_mid_mv] [dict get $figures overshoot_down_fast_mv] \
        [llength $largest] [lindex $largest 0] [near [lindex $largest 1] 40.0 0.01] \
        [near [lindex $largest 2] 25.0 0.01]
} -cleanup {
    file delete -force $scratch
} -result {ok ok 0 0 0 0 3 0 ok ok}

test post-14 {OUT slewing 0.3 ms behind V1 after the step down is no overshoot} -setup {
    adapt_folder $scratch 0.75 0.20
    lassign [recovery 0.50 0.20 0.40 12e-3 200 280 1500 1e-4] times v1
    set out [concat [lrepeat 3 0.50] [lrange $v1 0 end-3]]
    write_adapt [file join $scratch adapt_slow_down.txt] $times $v1 0.25 $out
} -body {
    dict get [run_post $scratch] out_overshoot_down_slow_mv
} -cleanup {
    file delete -force $scratch
} -result 0

test post-15 {a record without OUT fails} -setup {
    adapt_folder $scratch 0.75 0.20
    lassign [recovery 0.40 0.75 0.50 5e-3 100 180 1500 1e-4] times v1
    write_table [file join $scratch adapt_mid_up.txt] {time v1 vb} \
        [list $times $v1 [lmap v $v1 {expr {0.1 + 0.5 * $v}}]]
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*adapt_mid_up.txt: measure: no column out in the table*}

test post-9 {a record cut before the stop time fails} -setup {
    adapt_folder $scratch 0.75 0.20
    lassign [recovery 0.50 0.20 0.40 12e-3 200 280 1200 1e-4] times v1
    write_adapt [file join $scratch adapt_fast_down.txt] $times $v1 0.25
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*adapt_fast_down.txt: measure: check_stop: the record ends at 0.1199 s, not at the analysis stop time of 0.1499 s}

test post-10 {samples wider than the fine step after the step fail} -setup {
    adapt_folder $scratch 0.75 0.20 [string map {"fine_step 1e-4" "fine_step 5e-5"} $adapt_meta]
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*adapt_slow_up.txt: samples up to 0.0001* s apart within 0.02 s of the step, more than 5e-5 s}

test post-11 {a coarse recovery fails} -setup {
    adapt_folder $scratch 0.75 0.20 [string map {"fine_span 0.02" "fine_span 0.001"} $adapt_meta]
    lassign [recovery 0.50 0.20 0.40 0.5e-3 200 280 1500 1e-4] times v1
    write_adapt [file join $scratch adapt_slow_down.txt] $times $v1 0.25
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*adapt_slow_down.txt: measure: adapt_tau: 4 samples between*}

test post-12 {missing stop time fails} -setup {
    adapt_folder $scratch 0.75 0.20 [string map {"t_stop 0.1499\n" ""} $adapt_meta]
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*adapt_meta.txt has no value for t_stop*}

test post-2 {both records swinging the same way fail} -setup {
    adapt_folder $scratch 0.75 0.80
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*V1 swings up after both steps at the slow setting*}

test post-3 {missing step time fails} -setup {
    adapt_folder $scratch 0.75 0.20 [string map {"t_down 0.02005\n" ""} $adapt_meta]
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*adapt_meta.txt has no value for t_down*}

test post-4 {garbled step time fails} -setup {
    adapt_folder $scratch 0.75 0.20 "t_up 0.01005\nt_down 20m\n"
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*line 2: expected a name and a number*}

test post-5 {missing record fails} -setup {
    adapt_folder $scratch 0.75 0.20
    file delete [file join $scratch adapt_mid_down.txt]
} -body {
    run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*cannot read table*adapt_mid_down.txt*}

test post-6 {unset SIGNOFF_DIR fails} -body {
    exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $scripts post_adapt.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
