# Runs every tests/*.test file and closes with a pass and fail count

# Every test runs, because tcltest would otherwise read options such as
# -match from argv and count the rest as skipped.
set argv {}
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Keep the counts across files, so that each file's cleanupTests does not reset them.
set tcltest::testSingleFile false

set broken 0
foreach file [lsort [glob -directory $here *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr broken
    }
}

# A skipped test did not run, so it counts as failed.
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped) + $broken}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
