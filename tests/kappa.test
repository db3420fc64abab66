# Tests of the kappa extraction

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts kappa.tcl]

set ut 0.025865

proc sweep {kappa sign} {
    global ut
    set vgs {}
    set ids {}
    for {set i 0} {$i <= 300} {incr i} {
        set v [expr {-0.3 + 0.002 * $i}]
        lappend vgs $v
        lappend ids [expr {$sign * 1e-12 * exp($sign * $kappa * $v / $ut)}]
    }
    return [list $vgs $ids]
}

test kappa-1 {nMOS sweep gives its slope and crossing} -body {
    lassign [sweep 0.8 1] vgs ids
    lassign [kappa::at $vgs $ids 1e-11 $ut] v k
    list [format %.3f $k] [format %.4f $v]
} -result [list 0.800 [format %.4f [expr {$ut * log(10) / 0.8}]]]

test kappa-2 {pMOS sweep falls with Vg and still gives a positive kappa} -body {
    lassign [sweep 0.7 -1] vgs ids
    format %.3f [lindex [kappa::at $vgs $ids 1e-11 $ut] 1]
} -result 0.700

test kappa-3 {slopes of 0.4 and 0.8 stay apart} -body {
    lassign [sweep 0.4 1] vgs ids
    format %.3f [lindex [kappa::at $vgs $ids 1e-12 $ut] 1]
} -result 0.400

test kappa-4 {current never reached fails} -body {
    lassign [sweep 0.8 1] vgs ids
    kappa::at $vgs $ids 1e-3 $ut
} -returnCodes error -match glob -result {*never crosses*}

test kappa-5 {columns of unequal length fail} -body {
    kappa::at {0 0.1 0.2} {1e-12 2e-12} 1e-12 $ut
} -returnCodes error -match glob -result {*matching gate and current columns*}

test kappa-6 {zero current fails} -body {
    kappa::at {0 0.1 0.2} {1e-12 0 4e-12} 2e-12 $ut
} -returnCodes error -match glob -result {*zero drain current*}

test kappa-7 {missing sweep file fails} -body {
    kappa::report [file join $here cases no_such_folder]
} -returnCodes error -match glob -result {*cannot read table*kappa_q1.txt}

cleanupTests
