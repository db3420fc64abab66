# Subthreshold kappa of the adaptive element's devices from the char/kappa.sp sweeps

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval kappa {
    # thermal voltage at the 27 C of the sweeps
    variable ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
}

# Kappa = U_T dln|Id|/dVg where |Id| crosses the target current, from the
# central difference around the crossing. A pMOS sweep falls with Vg, so
# the magnitude of the slope is taken.
proc kappa::at {vgs ids target ut} {
    if {[llength $vgs] != [llength $ids] || [llength $vgs] < 3} {
        error "kappa: need matching gate and current columns of 3 or more samples"
    }
    if {!($target > 0)} {
        error "kappa: target current $target is not positive"
    }
    set logs {}
    foreach id $ids {
        set magnitude [expr {abs($id)}]
        if {$magnitude <= 0} {
            error "kappa: zero drain current in the sweep"
        }
        lappend logs [expr {log($magnitude)}]
    }
    set level [expr {log($target)}]
    set count [llength $vgs]
    for {set i 1} {$i < $count - 1} {incr i} {
        set low [lindex $logs $i]
        set high [lindex $logs [expr {$i + 1}]]
        if {($low - $level) * ($high - $level) > 0 || $low == $high} {
            continue
        }
        set v0 [lindex $vgs $i]
        set v1 [lindex $vgs [expr {$i + 1}]]
        set vgs_at [expr {$v0 + ($level - $low) * ($v1 - $v0) / ($high - $low)}]
        set span [expr {[lindex $vgs [expr {$i + 1}]] - [lindex $vgs [expr {$i - 1}]]}]
        set rise [expr {[lindex $logs [expr {$i + 1}]] - [lindex $logs [expr {$i - 1}]]}]
        return [list $vgs_at [expr {abs($ut * $rise / $span)}]]
    }
    error "kappa: the sweep never crosses [format %.3g $target] A"
}

proc kappa::report {folder} {
    variable ut
    set devices {
        q1 "Q1 lv pMOS 0.15u/0.2u, Vs 0.55, well 1.2" {1e-13 1e-12 1e-11 1e-10}
        q4 "Q4 lv nMOS 0.15u/16u, Vs 0.45" {1e-11 1e-10 1e-9}
        q3 "Q3 hv nMOS 2u/1u, Vs 0.02" {1e-11 1e-10 1e-9}
        q5 "Q5 hv nMOS 2.25u/3u, Vs 0.14" {1e-10 1e-9 1e-8}
    }
    set lines [list [format "%-42s %10s %9s %7s" device id_a vgs_v kappa]]
    foreach {name label targets} $devices {
        set table [measure::read_table [file join $folder kappa_$name.txt]]
        set vgs [measure::column $table vgs]
        set ids [measure::column $table id]
        foreach target $targets {
            lassign [at $vgs $ids $target $ut] vgs_at value
            lappend lines [format "%-42s %10.0e %9.3f %7.3f" $label $target $vgs_at $value]
        }
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/kappa.tcl FOLDER"
        exit 2
    }
    if {[catch {kappa::report [lindex $::argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
