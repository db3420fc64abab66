# Tests of the VM driver's loop-gain measurement

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts measure.tcl]
source [file join $here helpers.tcl]

# Both injection runs of a break whose driven port has admittance y11, cut
# side y22 and forward admittance y12 from the cut side to the driven port,
# with no reverse path, so that T = y12 / (y11 + y22). Admittances are {re im}.
proc injection_runs {y11 y12 y22} {
    lassign $y11 a_re a_im
    lassign $y12 b_re b_im
    lassign $y22 c_re c_im
    set total_re [expr {$a_re + $b_re + $c_re}]
    set total_im [expr {$a_im + $b_im + $c_im}]
    set den [expr {$total_re * $total_re + $total_im * $total_im}]
    # x = -(y12 + y22) / Y and i = -y22 / Y
    set p_re [expr {-($b_re + $c_re)}]
    set p_im [expr {-($b_im + $c_im)}]
    set x_re [expr {($p_re * $total_re + $p_im * $total_im) / $den}]
    set x_im [expr {($p_im * $total_re - $p_re * $total_im) / $den}]
    set i_re [expr {(-$c_re * $total_re - $c_im * $total_im) / $den}]
    set i_im [expr {(-$c_im * $total_re + $c_re * $total_im) / $den}]
    return [list $x_re $x_im $i_re $i_im]
}

test tian-1 {real two-port: T = 50, 33.98 dB at 0 degrees} -body {
    lassign [injection_runs {1.0 0.0} {100.0 0.0} {1.0 0.0}] x_re x_im i_re i_im
    lassign [measure::tian_loop_gain [list $x_re] [list $x_im] [list $i_re] [list $i_im]] mag phase
    list [near [lindex $mag 0] [expr {20.0 * log10(50.0)}] 1e-9] [near [lindex $phase 0] 0.0 1e-9]
} -result {ok ok}

test tian-2 {a lagging forward path: T = 50/(1 + j), -45 degrees} -body {
    lassign [injection_runs {1.0 0.0} {50.0 -50.0} {0.5 0.5}] x_re x_im i_re i_im
    # y11 + y22 = 1.5 + 0.5j, so T = (50 - 50j)/(1.5 + 0.5j) = 20 - 40j
    lassign [measure::tian_loop_gain [list $x_re] [list $x_im] [list $i_re] [list $i_im]] mag phase
    list [near [lindex $mag 0] [expr {20.0 * log10(hypot(20.0, 40.0))}] 1e-9] \
        [near [lindex $phase 0] [expr {atan2(-40.0, 20.0) * 180.0 / $::pi}] 1e-9]
} -result {ok ok}

test tian-3 {positive feedback comes out at 180 degrees} -body {
    lassign [injection_runs {1.0 0.0} {-100.0 0.0} {1.0 0.0}] x_re x_im i_re i_im
    lassign [measure::tian_loop_gain [list $x_re] [list $x_im] [list $i_re] [list $i_im]] mag phase
    list [near [lindex $mag 0] [expr {20.0 * log10(50.0)}] 1e-9] [near [expr {abs([lindex $phase 0])}] 180.0 1e-9]
} -result {ok ok}

test tian-4 {runs of different lengths fail} -body {
    measure::tian_loop_gain {0.1 0.2} {0.0 0.0} {0.3} {0.0}
} -returnCodes error -match glob -result {*voltage run has 2 points and the current run 1}

test tian-5 {a garbled sample fails} -body {
    measure::tian_loop_gain {0.1 x} {0.0 0.0} {0.3 0.3} {0.0 0.0}
} -returnCodes error -match glob -result {*non-numeric sample*}

test tian-6 {an empty run fails} -body {
    measure::tian_loop_gain {} {} {} {}
} -returnCodes error -match glob -result {*0 samples*}

cleanupTests
