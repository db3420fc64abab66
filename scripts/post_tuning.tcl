# Adaptation time constant at both ends of the VM range

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# report a failure as one line
if {[catch {
    set folder [signoff_dir]
    set meta_path [file join $folder tuning_meta.txt]
    set meta [read_meta $meta_path]
    set t_step [meta_value $meta $meta_path t_step]
    set t_stop [meta_value $meta $meta_path t_stop]

    foreach setting {slow fast} {
        set name tuning_$setting.txt
        set table [measure::read_table [file join $folder $name]]
        set times [measure::column $table time]
        if {[catch {
            measure::check_stop $times $t_stop
            measure::adapt_tau $times [measure::column $table v1] $t_step
        } result]} {
            error "post_tuning: $name: $result"
        }
        set tau($setting) [dict get $result tau]
        emit tau_${setting}_ms [expr {1e3 * $tau($setting)}]
    }

    # slow over fast on purpose: a VM range that runs the wrong way gives a range below 1
    if {$tau(fast) <= 0} {
        error "post_tuning: tau at the fast setting is not positive"
    }
    emit tau_range [expr {$tau(slow) / $tau(fast)}]
} message]} {
    puts stderr $message
    exit 1
}
