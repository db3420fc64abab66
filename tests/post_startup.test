# Tests of the startup post script on synthetic supply ramps

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set scripts [file join [file dirname $here] scripts]
source [file join $here helpers.tcl]

# 10 us steps to 20 ms, then 2 ms steps to 2 s
proc startup_times {} {
    set times {}
    for {set i 0} {$i < 2000} {incr i} {
        lappend times [expr {$i * 1e-5}]
    }
    for {set i 10} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 2e-3}]
    }
    return $times
}

# Supply ramps to 1.2 V in 10 us. PD approaches 0.15 V from 0 with time
# constant pd_tau, so it enters the 10 mV band at pd_tau ln(15). V1 follows
# VDD until release, then drops to 0.5 V; stuck holds it at the supply,
# stuck_low at 0.05 V. VPL rises to 0.5 V with vpl_tau and OUT falls to
# 0.3 V from 0.6 V with out_tau. end_drift adds a slow creep to PD over the
# whole record, out_drift one to OUT.
proc startup_folder {folder args} {
    array set option {pd_tau 1e-3 release 2e-3 vpl_tau 0.5e-3 out_tau 2e-3 stuck 0 stuck_low 0 end_drift 0.0 out_drift 0.0}
    array set option $args
    file delete -force $folder
    file mkdir $folder
    write_meta $folder "t_stop 2\n"
    set channel [open [file join $folder startup.txt] w]
    puts $channel "time  vdd  pd  v1  vpl  out"
    foreach t [startup_times] {
        set vdd [expr {1.2 * min(1.0, $t / 1e-5)}]
        set pd [expr {0.15 * (1.0 - exp(-$t / $option(pd_tau))) + $option(end_drift) * $t}]
        if {$option(stuck) || $t < $option(release)} {
            set v1 [expr {max(0.0, $vdd - 0.02)}]
        } elseif {$option(stuck_low)} {
            set v1 0.05
        } else {
            set v1 0.5
        }
        set vpl [expr {0.5 * (1.0 - exp(-$t / $option(vpl_tau)))}]
        set out [expr {0.3 + 0.3 * exp(-$t / $option(out_tau)) + $option(out_drift) * $t}]
        puts $channel [format "%.12e  %.12e  %.12e  %.12e  %.12e  %.12e" $t $vdd $pd $v1 $vpl $out]
    }
    close $channel
}

proc write_meta {folder text} {
    set channel [open [file join $folder startup_meta.txt] w]
    puts -nonewline $channel $text
    close $channel
}

proc startup_run_post {folder} {
    set figures [dict create]
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $::scripts post_startup.tcl]]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            error "unparsed line '$line'"
        }
    }
    return $figures
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_startup_[pid]]

test startup-post-1 {PD settles after V1 clears} -setup {
    startup_folder $scratch pd_tau 2e-3 release 1e-3
} -body {
    set figures [startup_run_post $scratch]
    set pd_ms [expr {2.0 * log(15.0)}]
    list [near [dict get $figures settle_ms] $pd_ms 0.015] \
        [near [dict get $figures pd_settle_ms] $pd_ms 0.015] \
        [near [dict get $figures v1_clear_ms] 1.0 0.015] \
        [near [dict get $figures pd_final_v] 0.15 1e-9] \
        [near [dict get $figures out_end_v] 0.3 1e-9] \
        [near [dict get $figures v1_end_v] 0.5 1e-9] \
        [near [dict get $figures record_ms] 2000.0 1e-6]
} -cleanup {
    file delete -force $scratch
} -result {ok ok ok ok ok ok ok}

test startup-post-2 {V1 clears after PD settles} -setup {
    startup_folder $scratch pd_tau 0.5e-3 release 6e-3
} -body {
    set figures [startup_run_post $scratch]
    list [near [dict get $figures settle_ms] 6.0 0.015] \
        [near [dict get $figures pd_settle_ms] [expr {0.5 * log(15.0)}] 0.015] \
        [near [dict get $figures v1_clear_ms] 6.0 0.015]
} -cleanup {
    file delete -force $scratch
} -result {ok ok ok}

test startup-post-3 {PD still creeping at the end fails} -setup {
    # 5 mV a second moves PD 2.5 mV over the last quarter
    startup_folder $scratch end_drift 5e-3
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*pd moves by 0.0025 V over the last quarter*}

test startup-post-3b {OUT still creeping at the end passes} -setup {
    startup_folder $scratch pd_tau 2e-3 release 1e-3 out_drift 5e-3
} -body {
    set figures [startup_run_post $scratch]
    near [dict get $figures settle_ms] [expr {2.0 * log(15.0)}] 0.015
} -cleanup {
    file delete -force $scratch
} -result ok

test startup-post-4 {V1 held at the supply fails} -setup {
    startup_folder $scratch stuck 1
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*V1 ends at 1.18 V, within 0.1 V of a rail*}

test startup-post-4b {V1 held at the low rail fails} -setup {
    startup_folder $scratch stuck_low 1
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*V1 ends at 0.05 V, within 0.1 V of a rail*}

test startup-post-6 {missing column fails} -setup {
    file delete -force $scratch
    file mkdir $scratch
    write_meta $scratch "t_stop 3e-3\n"
    set channel [open [file join $scratch startup.txt] w]
    puts $channel "time  vdd  pd  v1  vpl"
    foreach t {0 1e-3 2e-3 3e-3} {
        puts $channel "$t 1.2 0.15 0.5 0.5"
    }
    close $channel
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*no column out*}

test startup-post-7 {garbled sample fails} -setup {
    startup_folder $scratch
    set path [file join $scratch startup.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 3 [regsub {^(\S+\s+\S+\s+)\S+} [lindex $lines 3] {\1-nan}]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*startup.txt line 4: -nan in column pd*}

test startup-post-9 {a record cut before the stop time fails} -setup {
    startup_folder $scratch
    write_meta $scratch "t_stop 2.5\n"
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*startup.txt: measure: check_stop: the record ends at 2.0 s, not at the analysis stop time of 2.5 s}

test startup-post-10 {a missing stop time fails} -setup {
    startup_folder $scratch
    write_meta $scratch "t_end 2\n"
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*startup_meta.txt has no value for t_stop*}

# The start-up bench's own record at tt, whole and cut after 99 samples at
# 56 us, where it once passed with settle_ms = 0.0316
test startup-post-11 {the bench's whole record passes} -setup {
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $cases records startup.txt] [file join $scratch startup.txt]
    write_meta $scratch "t_stop 2\n"
} -body {
    set figures [startup_run_post $scratch]
    list [near [dict get $figures settle_ms] 0.0562 1e-6] [near [dict get $figures record_ms] 2000.0 1e-6]
} -cleanup {
    file delete -force $scratch
} -result {ok ok}

test startup-post-12 {the bench's record cut at 56 us fails} -setup {
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $cases records startup_cut.txt] [file join $scratch startup.txt]
    write_meta $scratch "t_stop 2\n"
} -body {
    startup_run_post $scratch
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*startup.txt: measure: check_stop: the record ends at 5.62e-5 s, not at the analysis stop time of 2 s}

test startup-post-8 {unset SIGNOFF_DIR fails} -body {
    exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $scripts post_startup.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
