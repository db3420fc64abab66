# Margins of the VM driver's regulator and servo loops from vmdrv_loop's injection runs

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

if {[catch {
    set folder [signoff_dir]
    set margins [dict create]
    foreach loop {regulator servo} {
        foreach setting {slow mid fast} {
            foreach load {light line full} {
                set stem [file join $folder $loop vmdrv_loop_${setting}_$load]
                set voltage [measure::read_table ${stem}_voltage.txt]
                set current [measure::read_table ${stem}_current.txt]
                if {[catch {measure::injection_margin $voltage $current vm} result]} {
                    error "post_vmdrv_loop: $loop, $setting, $load: $result"
                }
                # Below about 30 kHz the regulator's loop gain carries the closed
                # servo, which turns its phase a whole turn before the crossover,
                # so the margin is taken with the phase wrapped into one turn.
                set pm [dict get $result pm_deg]
                set pm [expr {$pm - 360.0 * floor(($pm + 180.0) / 360.0)}]
                set name ${loop}_${setting}_$load
                emit pm_${name}_deg $pm
                emit fc_${name}_hz [dict get $result fc_hz]
                dict set margins $name $pm
            }
        }
    }
    lassign [measure::worst $margins min] worst_case worst_pm
    emit pm_min_deg $worst_pm
    puts "# least margin: $worst_case"
} message]} {
    puts stderr $message
    exit 1
}
