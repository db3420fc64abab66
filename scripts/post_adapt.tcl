# Adaptation time constants, clip levels and recovery figures from the adapt bench

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# blind band, and the tail fit's span from 50 mV down to 1 mV
set blind_band 3e-3
set tail_outer 50e-3
set tail_inner 1e-3

# Figures of one step record. It must reach the stop time and hold the
# fine step for fine_span after the step, or its time constants mean nothing.
proc step_figures {path t_step t_stop fine_step fine_span} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set v1 [measure::column $table v1]
    set vb [measure::column $table vb]
    set out [measure::column $table out]

    measure::check_stop $times $t_stop
    set widest [measure::max_step $times $t_step [expr {$t_step + $fine_span}]]
    if {$widest > $fine_step * (1.0 + 1e-6)} {
        error "samples up to $widest s apart within $fine_span s of the step, more than $fine_step s"
    }

    set result [measure::adapt_tau $times $v1 $t_step]
    set t_extreme [dict get $result t_extreme]
    set final [dict get $result final]
    dict set result vb [lindex $vb [lsearch -exact -real $times $t_extreme]]
    dict set result blind [measure::blind_time $times $v1 $t_step $final $::blind_band]
    dict set result tail [dict get [measure::tail_tau $times $v1 $t_extreme $final \
        $::tail_outer $::tail_inner] tau]
    dict set result overshoot [measure::overshoot $times $v1 $t_extreme $final [dict get $result swing]]
    dict set result out_overshoot [out_overshoot $times $out $t_step [dict get $result swing]]
    return $result
}

# OUT follows V1 through the source follower, so it swings V1's way. The
# count starts at OUT's own extreme, because the follower lags V1 (0.2 to
# 0.3 us at tt) and a fall still under way must not read as an overshoot.
proc out_overshoot {times out t_step swing} {
    set extreme_time {}
    foreach t $times v $out {
        if {$t <= $t_step} {
            continue
        }
        if {$extreme_time eq "" || ($swing eq "up" ? $v > $extreme : $v < $extreme)} {
            set extreme $v
            set extreme_time $t
        }
    }
    if {$extreme_time eq ""} {
        error "no sample of OUT after the step at $t_step s"
    }
    return [measure::overshoot $times $out $extreme_time [lindex $out end] $swing]
}

# report a failure as one line
if {[catch {
    set folder [signoff_dir]
    set meta_path [file join $folder adapt_meta.txt]
    set meta [read_meta $meta_path]
    set t_stop [meta_value $meta $meta_path t_stop]
    set fine_step [meta_value $meta $meta_path fine_step]
    set fine_span [meta_value $meta $meta_path fine_span]

    foreach setting {slow mid fast} {
        foreach edge {up down} {
            set name adapt_${setting}_$edge.txt
            set t_step [meta_value $meta $meta_path t_$edge]
            if {[catch {step_figures [file join $folder $name] $t_step $t_stop $fine_step $fine_span} \
                    result($edge)]} {
                error "post_adapt: $name: $result($edge)"
            }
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
        emit vb_high_${setting}_v [dict get $result($high) vb]
        emit vb_low_${setting}_v [dict get $result($low) vb]
        foreach edge {up down} {
            emit blind_${edge}_${setting}_ms [expr {1e3 * [dict get $result($edge) blind]}]
            emit tail_${edge}_${setting}_ms [expr {1e3 * [dict get $result($edge) tail]}]
            emit overshoot_${edge}_${setting}_mv [expr {1e3 * [dict get $result($edge) overshoot]}]
            emit out_overshoot_${edge}_${setting}_mv [expr {1e3 * [dict get $result($edge) out_overshoot]}]
        }

        # one figure a setting for the out_overshoot row
        emit out_overshoot_mv [expr {1e3 * max([dict get $result(up) out_overshoot], \
            [dict get $result(down) out_overshoot])}]
    }
} message]} {
    puts stderr $message
    exit 1
}
