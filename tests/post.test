# Tests of the hipass and tuning post scripts on synthetic records

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts measure.tcl]
source [file join $here helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_post_[pid]]

# Each figure maps to the list of values printed under its name, in order
proc run_script {name folder} {
    set figures [dict create]
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $::scripts $name]]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            error "unparsed line '$line'"
        }
        dict lappend figures $figure $value
    }
    return $figures
}

# Floor to plateau over a decade of frequency, then a roll-off near 30 kHz
proc hipass_folder {folder corners {gain 10.0} {q 0.9}} {
    file delete -force $folder
    file mkdir $folder
    set freqs [log_sweep 1e-3 1e6 20]
    foreach setting {slow mid fast} {
        foreach background {100p 1n 10n} corner $corners {
            write_table [file join $folder hipass_${setting}_$background.txt] {frequency mag_db} \
                [list $freqs [bandpass_db $freqs $corner $gain 3e4 $q]]
        }
    }
}

# The pole of the lead-lag sits at fp, and the 3 dB point of a plateau that
# is ten times the floor lies close to it, so corners are checked to 5 %
test hipass-1 {corners, ratio and gain from a known lead-lag} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
} -body {
    set figures [run_script post_hipass.tcl $scratch]
    set checks [list [near_relative [dict get $figures fhp_100p_hz] 5.0 0.05] \
        [near_relative [dict get $figures fhp_10n_hz] 80.0 0.05] \
        [llength [dict get $figures fhp_ratio]] [llength [dict get $figures midband_gain]]]
    foreach ratio [dict get $figures fhp_ratio] {
        lappend checks [near_relative $ratio 16.0 0.02]
    }
    foreach gain [dict get $figures midband_gain] {
        lappend checks [near_relative $gain 10.0 0.05]
    }
    lsort -unique $checks
} -cleanup {
    file delete -force $scratch
} -result {3 9 ok}

test hipass-2 {a falling corner at one setting gives its own ratio below one} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
    set freqs [log_sweep 1e-3 1e6 20]
    foreach background {100p 1n 10n} corner {80.0 20.0 5.0} {
        write_table [file join $scratch hipass_fast_$background.txt] {frequency mag_db} \
            [list $freqs [bandpass_db $freqs $corner 10.0 3e4 0.9]]
    }
} -body {
    set ratios [dict get [run_script post_hipass.tcl $scratch] fhp_ratio]
    list [near_relative [lindex $ratios 0] 16.0 0.02] [near_relative [lindex $ratios 1] 16.0 0.02] \
        [near_relative [lindex $ratios 2] 0.0625 0.02]
} -cleanup {
    file delete -force $scratch
} -result {ok ok ok}

test hipass-3 {peaking is the largest of the three backgrounds} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
    set freqs [log_sweep 1e-3 1e6 20]
    write_table [file join $scratch hipass_fast_1n.txt] {frequency mag_db} \
        [list $freqs [bandpass_db $freqs 20.0 10.0 3e4 2.0]]
} -body {
    set figures [run_script post_hipass.tcl $scratch]
    list [expr {[dict get $figures peaking_db] > 4.0}] [dict get $figures peaking_at_pa] \
        [dict get $figures peaking_setting]
} -cleanup {
    file delete -force $scratch
} -result {1 1000 2}

test hipass-4 {a missing background fails} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
    file delete [file join $scratch hipass_slow_10n.txt]
} -body {
    run_script post_hipass.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*hipass_slow_10n.txt*}

test hipass-5 {a sweep stopped before the roll-off fails} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
    set freqs [log_sweep 1e-3 1e4 20]
    write_table [file join $scratch hipass_slow_1n.txt] {frequency mag_db} \
        [list $freqs [bandpass_db $freqs 20.0 10.0 3e4 0.9]]
} -body {
    run_script post_hipass.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*hipass_slow_1n.txt: measure: band_coverage: the record ends at 10000.0 Hz*}

# The bench's own 1 nA middle-setting record at tt in place of the synthetic
# one reads its corner as 712.2 Hz. Cut after 119 frequencies, at 794 Hz,
# it once passed with 404.5 Hz and must now fail.
test hipass-6 {the bench's whole 1 nA record passes} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
    file copy -force [file join $cases records hipass_mid_1n.txt] [file join $scratch hipass_mid_1n.txt]
} -body {
    near [dict get [run_script post_hipass.tcl $scratch] fhp_1n_hz] 712.21 0.01
} -cleanup {
    file delete -force $scratch
} -result ok

test hipass-7 {the bench's 1 nA record cut at 794 Hz fails} -setup {
    hipass_folder $scratch {5.0 20.0 80.0}
    file copy -force [file join $cases records hipass_mid_1n_cut.txt] [file join $scratch hipass_mid_1n.txt]
} -body {
    run_script post_hipass.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*hipass_mid_1n.txt: measure: band_coverage: the record ends at 794.3* Hz without falling 3 dB*}

# A 0.4 V swing puts the last sample within 2 mV of the extreme 0.5 % of tau after
# the release, so tau reads within 2 %

proc tuning_folder {folder tau_slow tau_fast {meta "t_step 1e-3\nt_stop 0.19995\n"}} {
    file delete -force $folder
    file mkdir $folder
    foreach setting {slow fast} tau [list $tau_slow $tau_fast] {
        lassign [recovery 0.60 1.0 0.605 $tau 100 102 4000 5e-5] times v1
        write_table [file join $folder tuning_$setting.txt] {time v1 out} [list $times $v1 $v1]
    }
    set channel [open [file join $folder tuning_meta.txt] w]
    puts -nonewline $channel $meta
    close $channel
}

test tuning-1 {both time constants and their ratio} -setup {
    tuning_folder $scratch 20e-3 1e-3
} -body {
    set figures [run_script post_tuning.tcl $scratch]
    list [near_relative [dict get $figures tau_slow_ms] 20.0 0.02] \
        [near_relative [dict get $figures tau_fast_ms] 1.0 0.02] \
        [near_relative [dict get $figures tau_range] 20.0 0.03]
} -cleanup {
    file delete -force $scratch
} -result {ok ok ok}

test tuning-2 {a range that runs the wrong way stays below one} -setup {
    tuning_folder $scratch 1e-3 20e-3
} -body {
    near_relative [dict get [run_script post_tuning.tcl $scratch] tau_range] 0.05 0.03
} -cleanup {
    file delete -force $scratch
} -result ok

test tuning-3 {a garbled step time fails} -setup {
    tuning_folder $scratch 20e-3 1e-3 "t_step 1ms\nt_stop 0.19995\n"
} -body {
    run_script post_tuning.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*expected a name and a number*}

test tuning-4 {a record cut before the stop time fails} -setup {
    tuning_folder $scratch 20e-3 1e-3
    lassign [recovery 0.60 1.0 0.605 20e-3 100 102 3000 5e-5] times v1
    write_table [file join $scratch tuning_slow.txt] {time v1 out} [list $times $v1 $v1]
} -body {
    run_script post_tuning.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*tuning_slow.txt: measure: check_stop: the record ends at 0.14995 s*}

test tuning-5 {a fast recovery sampled five times fails} -setup {
    tuning_folder $scratch 20e-3 0.27e-3
} -body {
    run_script post_tuning.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*tuning_fast.txt: measure: adapt_tau: 5 samples between*}

test tuning-6 {a missing stop time fails} -setup {
    tuning_folder $scratch 20e-3 1e-3 "t_step 1e-3\n"
} -body {
    run_script post_tuning.tcl $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*tuning_meta.txt has no value for t_stop*}

cleanupTests
