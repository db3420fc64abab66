# Tests of the antenna report reader and runner on small written reports

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set antenna_cases [file join $here cases antenna]
source [file join [file dirname $here] scripts antenna.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_antenna_[pid]]

proc report {name} {
    set channel [open [file join $::antenna_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# the deck stand-in copies a report and exits as told
proc fake_run {case code} {
    set ::env(ANTENNA_CASE) $case
    set ::env(ANTENNA_EXIT) $code
    antenna::run [info nameofexecutable] [file join $::antenna_cases fake_deck.tcl] \
        cell.gds cell [file join $::scratch $case.$code]
}

# Reading reports

test count-clean {a clean report lists its rules with no violation} -body {
    antenna::count [report clean.lyrdb]
} -result {Ant.a 0 Ant.b_Metal1 0 Ant.b_TopMetal1 0 Ant.b_TopMetal2 0}

test count-violations {violations are counted under their own rules} -body {
    set counts [antenna::count [report violations.lyrdb]]
    list [dict get $counts Ant.b_TopMetal1] [dict get $counts Ant.b_TopMetal2] [dict get $counts Ant.a]
} -result {2 1 0}

test count-partial {a report without Ant.a is not a whole run} -body {
    antenna::count [report no_ant_a.lyrdb]
} -returnCodes error -match glob -result {*no rule Ant.a*}

test count-unlisted {an item of a rule the report does not list} -body {
    antenna::count [report unlisted.lyrdb]
} -returnCodes error -match glob -result {*unlisted rule Ant.b_TopMetal1*}

test count-no-items {a report without its item list} -body {
    antenna::count [report no_items.lyrdb]
} -returnCodes error -match glob -result {*no item list*}

test count-garbled {a deck's error text in place of a report} -body {
    antenna::count [report garbled.lyrdb]
} -returnCodes error -match glob -result {*not a KLayout report*}

# Runs

test run-clean {a clean run gives zero} -body {
    fake_run clean.lyrdb 0
} -result {0 {Ant.a 0 Ant.b_Metal1 0 Ant.b_TopMetal1 0 Ant.b_TopMetal2 0}}

test run-violations {the deck's failing exit with violations gives their total} -body {
    lindex [fake_run violations.lyrdb 1] 0
} -result 3

test run-no-report {a deck that writes no report fails} -body {
    fake_run "" 1
} -returnCodes error -match glob -result {*wrote 0 reports*}

test run-failed-clean {a failing deck with a clean report is a broken run} -body {
    fake_run clean.lyrdb 1
} -returnCodes error -match glob -result {*failed without a violation*}

test run-missing-python {a missing interpreter fails} -body {
    antenna::run /nonexistent/python3 [file join $antenna_cases fake_deck.tcl] cell.gds cell \
        [file join $scratch missing]
} -returnCodes error -match glob -result {*wrote 0 reports*}

file delete -force $scratch
cleanupTests
