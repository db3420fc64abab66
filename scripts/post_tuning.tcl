# Adaptation time constant at both ends of the VM range

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

set folder [signoff_dir]
set meta_path [file join $folder tuning_meta.txt]
set t_step [meta_value [read_meta $meta_path] $meta_path t_step]

foreach setting {slow fast} {
    set table [measure::read_table [file join $folder tuning_$setting.txt]]
    set result [measure::adapt_tau [measure::column $table time] [measure::column $table v1] $t_step]
    set tau($setting) [dict get $result tau]
    emit tau_${setting}_ms [expr {1e3 * $tau($setting)}]
}

# slow over fast on purpose: a VM range that runs the wrong way gives a range below 1
if {$tau(fast) <= 0} {
    error "post_tuning: tau at the fast setting is not positive"
}
emit tau_range [expr {$tau(slow) / $tau(fast)}]
