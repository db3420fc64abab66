# Receptor loop margins from the loop bench's two injection runs

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# Without a -180 degree crossing above fc the gain margin is unbounded, so
# the attenuation where the phase comes closest to -180 stands in for it.
proc least_phase_attenuation {freqs mag_db phase_deg fc} {
    set previous [lindex $phase_deg 0]
    set best_phase Inf
    set best_db {}
    foreach f $freqs m $mag_db p $phase_deg {
        set p [expr {$p - 360.0 * round(($p - $previous) / 360.0)}]
        set previous $p
        if {$f > $fc && $p < $best_phase} {
            set best_phase $p
            set best_db [expr {-$m}]
        }
    }
    if {$best_db eq ""} {
        error "post_loop: no sample above the crossover at $fc Hz"
    }
    return $best_db
}

# The amplifier gain is read at 10 Hz, the first sample there or above,
# well below the amplifier pole.
proc amplifier_gain {freqs table} {
    foreach name {v1_re v1_im pd_re pd_im} {
        set $name [measure::column $table $name]
    }
    foreach f $freqs a $v1_re b $v1_im c $pd_re d $pd_im {
        if {$f >= 10.0 * (1.0 - 1e-9)} {
            set pd_mag [expr {hypot($c, $d)}]
            if {$pd_mag == 0} {
                error "post_loop: PD does not move at $f Hz"
            }
            return [expr {hypot($a, $b) / $pd_mag}]
        }
    }
    error "post_loop: the sweep does not reach 10 Hz"
}

# report a failure as one line
if {[catch {
    set folder [signoff_dir]
    set op_path [file join $folder loop_op.txt]
    set op [read_meta $op_path]
    set backgrounds {100p 0.1 300p 0.3 1n 1 10n 10}

    foreach {label nanoamps} $backgrounds {
        set voltage [measure::read_table [file join $folder loop_${label}_voltage.txt]]
        set current [measure::read_table [file join $folder loop_${label}_current.txt]]
        if {[catch {measure::injection_margin $voltage $current vpl} result]} {
            error "post_loop: at $label: $result"
        }
        set freqs [dict get $result freqs]
        if {[lindex $freqs 0] > 10.0} {
            error "post_loop: at $label: the sweep starts at [lindex $freqs 0] Hz, above the 10 Hz where the amplifier gain is read"
        }
        set mag_db [dict get $result mag_db]
        set phase_deg [dict get $result phase_deg]
        set margin($label) $result
        set pm_by_background($nanoamps) [dict get $result pm_deg]
        set gain_by_background($nanoamps) [amplifier_gain $freqs $voltage]
        if {$label eq "10n"} {
            if {[dict get $result gm_found]} {
                set gm [dict get $result gm_db]
            } else {
                set gm [least_phase_attenuation $freqs $mag_db $phase_deg [dict get $result fc_hz]]
            }
        }
    }

    emit pm_deg [dict get $margin(10n) pm_deg]
    emit fc_hz [dict get $margin(10n) fc_hz]
    emit gm_db $gm
    emit gm_found [dict get $margin(10n) gm_found]
    foreach {label nanoamps} $backgrounds {
        emit pm_${label}_deg $pm_by_background($nanoamps)
    }
    lassign [measure::worst [array get pm_by_background] min] worst_background worst_pm
    emit pm_min_deg $worst_pm
    emit pm_min_bg_na $worst_background
    emit amp_gain_10n $gain_by_background(10)
    lassign [measure::worst [array get gain_by_background] min] worst_background worst_gain
    emit amp_gain_min $worst_gain
    emit amp_gain_min_bg_na $worst_background
    foreach {label nanoamps} $backgrounds {
        emit v1_${label}_v [meta_value $op $op_path v1_$label]
    }
    emit pd_10n_v [meta_value $op $op_path pd_10n]
    emit headroom_10n_v [expr {[meta_value $op $op_path vdd_10n] - [meta_value $op $op_path v1_10n]}]
} message]} {
    puts stderr $message
    exit 1
}
