# Start-up settling times from the startup bench

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# PD's settled value is the record's last sample. It counts only if PD
# stayed within a fifth of its band over the last quarter of the record.
proc settled_value {times values name tolerance} {
    set final [lindex $values end]
    set drift [measure::end_drift $times $values [lindex $times 0]]
    if {$drift > 0.2 * $tolerance} {
        error "post_startup: $name moves by [format %.3g $drift] V over the last quarter of the record, so it has not settled"
    }
    return $final
}

# Time after which V1 stays at least margin from both rails
proc clear_time {times vdd v1 margin} {
    set last_bad -1
    set index 0
    foreach supply $vdd v $v1 {
        if {$v > $supply - $margin || $v < $margin} {
            set last_bad $index
        }
        incr index
    }
    if {$last_bad == [llength $times] - 1} {
        error "post_startup: V1 ends at [lindex $v1 end] V, within $margin V of a rail, so the loop never closed"
    }
    if {$last_bad < 0} {
        return [lindex $times 0]
    }
    return [lindex $times [expr {$last_bad + 1}]]
}

# report a failure as one line
if {[catch {
    set folder [signoff_dir]
    set meta_path [file join $folder startup_meta.txt]
    set t_stop [meta_value [read_meta $meta_path] $meta_path t_stop]
    set table [measure::read_table [file join $folder startup.txt]]
    set times [measure::column $table time]
    if {[catch {measure::check_stop $times $t_stop} message]} {
        error "post_startup: startup.txt: $message"
    }
    set vdd [measure::column $table vdd]
    foreach name {pd v1 vpl out} {
        set wave($name) [measure::column $table $name]
    }

    # V1 is judged against the rails, and OUT and VPL may still follow Q1's
    # slow tail at the slow setting, so only PD must have settled
    set pd_final [settled_value $times $wave(pd) pd 0.01]
    set pd_settled [measure::settle_time $times $wave(pd) $pd_final 0.01]
    set v1_clear [clear_time $times $vdd $wave(v1) 0.1]

    emit settle_ms [expr {1e3 * max($pd_settled, $v1_clear)}]
    emit pd_settle_ms [expr {1e3 * $pd_settled}]
    emit v1_clear_ms [expr {1e3 * $v1_clear}]
    emit pd_final_v $pd_final
    emit v1_end_v [lindex $wave(v1) end]
    emit vpl_end_v [lindex $wave(vpl) end]
    emit out_end_v [lindex $wave(out) end]
    emit record_ms [expr {1e3 * [lindex $times end]}]
} message]} {
    puts stderr $message
    exit 1
}
