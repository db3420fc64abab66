# Start-up settling times from the startup bench

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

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
    set table [measure::read_table [file join $folder startup.txt]]
    set dc_path [file join $folder startup_dc.txt]
    set dc [read_meta $dc_path]
    set pd_dc [meta_value $dc $dc_path pd_dc]
    set times [measure::column $table time]
    set vdd [measure::column $table vdd]
    foreach name {pd v1 vpl out} {
        set wave($name) [measure::column $table $name]
    }

    # PD against its settled operating point, not against the record's end
    set pd_settled [measure::settle_time $times $wave(pd) $pd_dc 0.01]
    set v1_clear [clear_time $times $vdd $wave(v1) 0.1]

    emit settle_ms [expr {1e3 * max($pd_settled, $v1_clear)}]
    emit pd_settle_ms [expr {1e3 * $pd_settled}]
    emit v1_clear_ms [expr {1e3 * $v1_clear}]
    emit pd_dc_v $pd_dc
    emit v1_dc_v [meta_value $dc $dc_path v1_dc]
    emit pd_end_v [lindex $wave(pd) end]
    emit v1_end_v [lindex $wave(v1) end]
    emit vpl_end_v [lindex $wave(vpl) end]
    emit out_end_v [lindex $wave(out) end]
    emit record_ms [expr {1e3 * [lindex $times end]}]
} message]} {
    puts stderr $message
    exit 1
}
