# Adaptation time constants and clip levels from the adapt bench

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

set folder [signoff_dir]
set meta_path [file join $folder adapt_meta.txt]
set meta [read_meta $meta_path]

foreach setting {slow mid fast} {
    foreach edge {up down} {
        set table [measure::read_table [file join $folder adapt_${setting}_$edge.txt]]
        set times [measure::column $table time]
        set v1 [measure::column $table v1]
        set vb [measure::column $table vb]
        set result($edge) [measure::adapt_tau $times $v1 [meta_value $meta $meta_path t_$edge]]
        set index [lsearch -exact -real $times [dict get $result($edge) t_extreme]]
        set vb_at($edge) [lindex $vb $index]
    }

    # High and low clip come from opposite swings, so both records swinging
    # the same way leaves one of them undefined and must stop the run.
    set swing_up [dict get $result(up) swing]
    if {$swing_up eq [dict get $result(down) swing]} {
        error "post_adapt: V1 swings $swing_up after both steps at the $setting setting"
    }
    if {$swing_up eq "up"} {
        lassign {up down} high low
    } else {
        lassign {down up} high low
    }

    set tau_up [dict get $result(up) tau]
    set tau_down [dict get $result(down) tau]
    emit tau_up_${setting}_ms [expr {1e3 * $tau_up}]
    emit tau_down_${setting}_ms [expr {1e3 * $tau_down}]
    emit tau_ratio [measure::tau_ratio $tau_up $tau_down]
    emit v1_clip_high_${setting}_v [dict get $result($high) extreme]
    emit v1_clip_low_${setting}_v [dict get $result($low) extreme]
    emit vb_high_${setting}_v $vb_at($high)
    emit vb_low_${setting}_v $vb_at($low)
}
