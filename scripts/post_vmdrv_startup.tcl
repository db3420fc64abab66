# VM's settling after the supply ramp, from the vmdrv_startup bench

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# VM's final value is the record's last sample, and it counts only if VM
# moved by less than a fifth of the band over the last quarter of the record.
set band 0.001

if {[catch {
    set folder [signoff_dir]
    set meta_path [file join $folder vmdrv_startup_meta.txt]
    set t_stop [meta_value [read_meta $meta_path] $meta_path t_stop]

    set worst {}
    foreach setting {slow mid fast} {
        set path [file join $folder vmdrv_startup_$setting.txt]
        set table [measure::read_table $path]
        set times [measure::column $table time]
        if {[catch {measure::check_stop $times $t_stop} message]} {
            error "post_vmdrv_startup: [file tail $path]: $message"
        }
        set vm [measure::column $table vm_v]
        set drift [measure::end_drift $times $vm [lindex $times 0]]
        if {$drift > 0.2 * $band} {
            error "post_vmdrv_startup: VM moves by [format %.3g $drift] V over the last quarter of the $setting record"
        }
        set final [lindex $vm end]
        set settled [measure::settle_time $times $vm $final $band]
        emit settle_${setting}_ms [expr {1e3 * $settled}]
        emit vm_${setting}_v $final
        lappend worst $settled
    }
    emit settle_ms [expr {1e3 * [tcl::mathfunc::max {*}$worst]}]
} message]} {
    puts stderr $message
    exit 1
}
