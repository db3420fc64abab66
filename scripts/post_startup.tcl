# Start-up settling times from the startup bench

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# Final values are the record's last samples. They count only if every
# signal stayed within a fifth of its band over the last quarter.
proc check_still {times values name tolerance} {
    set t_end [lindex $times end]
    set t_start [lindex $times 0]
    set window [expr {$t_end - 0.25 * ($t_end - $t_start)}]
    set final [lindex $values end]
    set drift 0.0
    foreach t $times v $values {
        if {$t >= $window} {
            set drift [expr {max($drift, abs($v - $final))}]
        }
    }
    if {$drift > 0.2 * $tolerance} {
        error "post_startup: $name moves by [format %.3g $drift] V over the last quarter of the record, so it has not settled"
    }
    return $final
}

# Time after which V1 stays at least margin below VDD
proc headroom_time {times vdd v1 margin} {
    set clear {}
    set last_bad -1
    set index 0
    foreach supply $vdd v $v1 {
        if {$v > $supply - $margin} {
            set last_bad $index
        }
        incr index
    }
    if {$last_bad == [llength $times] - 1} {
        error "post_startup: V1 is within $margin V of VDD at the end of the record, so the loop never closed"
    }
    if {$last_bad < 0} {
        return [lindex $times 0]
    }
    return [lindex $times [expr {$last_bad + 1}]]
}

# report a failure as one line
if {[catch {
    set folder [signoff_dir]
    set table [measure::read_table [file join $folder startup.txt]]
    set times [measure::column $table time]
    set vdd [measure::column $table vdd]
    set tolerance 0.01

    foreach name {pd v1 vpl out} {
        set wave($name) [measure::column $table $name]
    }

    # V1 is judged against VDD, so its end value needs no check
    foreach name {pd vpl out} {
        set final($name) [check_still $times $wave($name) $name $tolerance]
    }
    foreach name {pd vpl out} {
        set settled($name) [measure::settle_time $times $wave($name) $final($name) $tolerance]
    }
    set v1_clear [headroom_time $times $vdd $wave(v1) 0.1]

    emit settle_ms [expr {1e3 * max($settled(pd), $v1_clear)}]
    emit pd_settle_ms [expr {1e3 * $settled(pd)}]
    emit v1_clear_ms [expr {1e3 * $v1_clear}]
    emit vpl_settle_ms [expr {1e3 * $settled(vpl)}]
    emit out_settle_ms [expr {1e3 * $settled(out)}]
    emit pd_final_v $final(pd)
    emit v1_end_v [lindex $wave(v1) end]
    emit vpl_final_v $final(vpl)
    emit out_final_v $final(out)
    emit record_ms [expr {1e3 * [lindex $times end]}]
} message]} {
    puts stderr $message
    exit 1
}
