# Waveform measurements for the ardlam benches

namespace eval measure {}

# Table input

proc measure::read_table {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: cannot read table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        if {[llength $names] == 0} {
            foreach field $fields {
                if {[string is double -strict $field]} {
                    error "measure: $path line $lineNumber: no header, found the number $field"
                }
                if {[info exists data($field)]} {
                    error "measure: $path line $lineNumber: column $field appears twice"
                }
                set data($field) {}
            }
            set names $fields
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $lineNumber: [llength $fields] fields where the header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp $number $field] || abs(double($field)) == Inf} {
                error "measure: $path line $lineNumber: $field in column $name is not a finite number"
            }
            lappend data($name) [expr {double($field)}]
        }
        incr rows
    }

    if {[llength $names] == 0} {
        error "measure: $path is empty"
    }
    if {$rows < 3} {
        error "measure: $path has $rows data rows, at least 3 are needed"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $data($name)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name in the table (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Helpers

# Plain decimal only, so nan, inf and hex from a broken run never pass as data.
set measure::number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc measure::IsNumber {text} {
    variable number
    return [expr {[regexp $number $text] && abs(double($text)) < Inf}]
}

proc measure::CheckSeries {what xs ys {least 3}} {
    if {[llength $xs] != [llength $ys]} {
        error "measure: $what: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < $least} {
        error "measure: $what: [llength $xs] samples, at least $least are needed"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "measure: $what: non-numeric sample ($x, $y)"
        }
        # string is double takes nan and inf, which expr refuses to multiply by zero
        if {[catch {expr {$x * 0.0 + $y * 0.0}}]} {
            error "measure: $what: non-finite sample ($x, $y)"
        }
    }
}

proc measure::CheckNumber {what value} {
    if {![string is double -strict $value]} {
        error "measure: $what must be a number, got '$value'"
    }
}

# Abscissa where a straight segment reaches level
proc measure::Cross {x0 y0 x1 y1 level} {
    if {$y1 == $y0} {
        return $x1
    }
    return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# Linear interpolation at x in an abscissa that never falls; refused outside it
proc measure::interp {xs ys x} {
    CheckSeries interp $xs $ys 2
    CheckNumber "interp point" $x
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: interp: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set last [expr {[llength $xs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        if {$x1 < $x0} {
            error "measure: interp: the abscissa falls at $x1"
        }
        if {$x <= $x1} {
            if {$x1 == $x0} {
                return [lindex $ys [expr {$i + 1}]]
            }
            set y0 [lindex $ys $i]
            set y1 [lindex $ys [expr {$i + 1}]]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

proc measure::Log10List {what freqs} {
    set logs {}
    foreach f $freqs {
        if {$f <= 0} {
            error "measure: $what: frequency $f is not positive"
        }
        lappend logs [expr {log10($f)}]
    }
    return $logs
}

# Adaptation

proc measure::adapt_tau {times values t_step} {
    CheckSeries adapt_tau $times $values
    CheckNumber "adapt_tau step time" $t_step
    set count [llength $times]
    set t_first [lindex $times 0]
    if {$t_step < $t_first} {
        error "measure: adapt_tau: step at $t_step precedes the record, which starts at $t_first"
    }

    # pre-step level over the last tenth before the step
    set window [expr {$t_step - 0.1 * ($t_step - $t_first)}]
    set sum 0.0
    set used 0
    set last_before -1
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t > $t_step} {
            break
        }
        set last_before $i
        if {$t >= $window} {
            set sum [expr {$sum + [lindex $values $i]}]
            incr used
        }
    }
    set first_after [expr {$last_before + 1}]
    if {$first_after >= $count} {
        error "measure: adapt_tau: no sample after the step at $t_step"
    }
    set start_level [expr {$used > 0 ? $sum / $used : [lindex $values $last_before]}]

    # extreme and swing direction
    set after [lrange $values $first_after end]
    set high [tcl::mathfunc::max {*}$after]
    set low [tcl::mathfunc::min {*}$after]
    if {$high - $start_level >= $start_level - $low} {
        set swing up
        set extreme $high
    } else {
        set swing down
        set extreme $low
    }
    set extreme_index [expr {$first_after + [lsearch -exact -real $after $extreme]}]
    set final [lindex $values end]

    set start_index -1
    for {set i $first_after} {$i < $count} {incr i} {
        if {abs([lindex $values $i] - $extreme) <= 0.002} {
            set start_index $i
        }
    }
    set t_start [lindex $times $start_index]

    # 63 % recovery towards the final value
    set target [expr {$extreme + (1.0 - exp(-1.0)) * ($final - $extreme)}]
    set sense [expr {$final >= $extreme ? 1 : -1}]
    set t_cross {}
    for {set i [expr {$start_index + 1}]} {$i < $count} {incr i} {
        set v [lindex $values $i]
        if {$sense * ($v - $target) >= 0} {
            set j [expr {$i - 1}]
            set t_cross [Cross [lindex $times $j] [lindex $values $j] [lindex $times $i] $v $target]
            break
        }
    }
    if {$t_cross eq ""} {
        error "measure: adapt_tau: no 63 % recovery from the $swing extreme $extreme towards $final within the record"
    }

    # Too coarse a record puts the 63 % point between two distant samples,
    # and the straight line between them reads the wrong time.
    set inside [expr {$i - 1 - $start_index}]
    if {$inside < 10} {
        error "measure: adapt_tau: $inside samples between the start of the recovery at $t_start s and its 63 % point at $t_cross s, at least 10 are needed"
    }

    # The final value is the last sample, so a short record pulls the 63 %
    # point early. Five time constants keep that error near 1 %.
    set tau [expr {$t_cross - $t_start}]
    if {[lindex $times end] - $t_start < 5.0 * $tau} {
        error "measure: adapt_tau: record ends [expr {[lindex $times end] - $t_start}] s after the recovery starts, less than five time constants of $tau s"
    }

    return [dict create tau $tau extreme $extreme \
        t_extreme [lindex $times $extreme_index] final $final start_level $start_level \
        t_start $t_start swing $swing]
}

# Time from t_step until the values stay within band of final, with the
# entry into the band interpolated. The final value counts only if the
# record has stopped moving, so a record cut while still settling fails.
proc measure::blind_time {times values t_step final band} {
    CheckSeries blind_time $times $values
    CheckNumber "blind_time step time" $t_step
    CheckNumber "blind_time final value" $final
    CheckNumber "blind_time band" $band
    if {$band <= 0} {
        error "measure: blind_time: band $band is not positive"
    }
    set t_end [lindex $times end]
    if {$t_step < [lindex $times 0] || $t_step >= $t_end} {
        error "measure: blind_time: step at $t_step lies outside the record, [lindex $times 0] to $t_end"
    }

    set last [lindex $values end]
    if {abs($last - $final) > $band} {
        error "measure: blind_time: the last sample $last is outside $final +- $band"
    }
    set drift [end_drift $times $values $t_step]
    if {$drift > 0.2 * $band} {
        error "measure: blind_time: the values still move by $drift over the last quarter of the record, more than a fifth of the band $band"
    }

    set outside -1
    set index 0
    foreach t $times v $values {
        if {$t >= $t_step && abs($v - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    set next [expr {$outside + 1}]
    set v0 [lindex $values $outside]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set t_in [Cross [lindex $times $outside] $v0 [lindex $times $next] [lindex $values $next] $edge]
    return [expr {$t_in - $t_step}]
}

# Time constant of the approach to final after t_from, by a straight-line
# fit of ln|v - final|. The fit starts where the values are within outer of
# final and no longer cross it, at their largest distance from it there, and
# stops at the last sample at least inner away before they stay within inner.
proc measure::tail_tau {times values t_from final outer inner} {
    CheckSeries tail_tau $times $values
    foreach {what value} [list "start time" $t_from "final value" $final "outer band" $outer "inner band" $inner] {
        CheckNumber "tail_tau $what" $value
    }
    if {$inner <= 0 || $outer <= $inner} {
        error "measure: tail_tau: bands must satisfy 0 < inner < outer, got $inner and $outer"
    }
    set count [llength $times]
    set first -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $t_from} {
            set first $i
            break
        }
    }
    if {$first < 0} {
        error "measure: tail_tau: no sample at or after $t_from"
    }
    set deviations {}
    foreach v $values {
        lappend deviations [expr {$v - $final}]
    }

    # end of the fit: the values stay within inner from here on
    set stop $count
    while {$stop > $first && abs([lindex $deviations [expr {$stop - 1}]]) < $inner} {
        incr stop -1
    }
    if {$stop == $count} {
        error "measure: tail_tau: the record ends [lindex $deviations end] from $final, outside the inner band $inner"
    }
    if {$stop == $first} {
        error "measure: tail_tau: the values are within $inner of $final from $t_from on, so there is no tail to fit"
    }

    # start: after the last crossing of final and the last sample outside outer
    set start $first
    set side 0
    for {set i $first} {$i < $stop} {incr i} {
        set d [lindex $deviations $i]
        set sign [expr {$d > 0 ? 1 : ($d < 0 ? -1 : 0)}]
        if {($sign != 0 && $side != 0 && $sign != $side) || abs($d) > $outer} {
            set start $i
        }
        if {$sign != 0} {
            set side $sign
        }
    }
    if {abs([lindex $deviations $start]) > $outer} {
        incr start
    }
    set peak $start
    for {set i $start} {$i < $stop} {incr i} {
        if {abs([lindex $deviations $i]) > abs([lindex $deviations $peak])} {
            set peak $i
        }
    }

    set xs {}
    set ys {}
    for {set i $peak} {$i < $stop} {incr i} {
        set d [expr {abs([lindex $deviations $i])}]
        if {$d >= $inner} {
            lappend xs [lindex $times $i]
            lappend ys [expr {log($d)}]
        }
    }
    set used [llength $xs]
    if {$used < 10} {
        error "measure: tail_tau: $used samples between $outer and $inner from $final, at least 10 are needed"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $used}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $used}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0 || $sxy >= 0} {
        error "measure: tail_tau: the distance from $final does not shrink over the fitted span"
    }
    set tau [expr {-$sxx / $sxy}]

    # The final value is the last sample, as in adapt_tau.
    set t_start [lindex $xs 0]
    if {[lindex $times end] - $t_start < 5.0 * $tau} {
        error "measure: tail_tau: record ends [expr {[lindex $times end] - $t_start}] s after the tail starts, less than five time constants of $tau s"
    }
    return [dict create tau $tau t_start $t_start t_stop [lindex $xs end] \
        start_deviation [lindex $deviations $peak] samples $used]
}

# How far the values go past final after t_extreme, opposite to the swing
# that reached the extreme; zero when they never do
proc measure::overshoot {times values t_extreme final swing} {
    CheckSeries overshoot $times $values
    CheckNumber "overshoot extreme time" $t_extreme
    CheckNumber "overshoot final value" $final
    switch -- $swing {
        up {set sense 1.0}
        down {set sense -1.0}
        default {error "measure: overshoot: swing must be up or down, got '$swing'"}
    }
    if {$t_extreme < [lindex $times 0] || $t_extreme >= [lindex $times end]} {
        error "measure: overshoot: extreme at $t_extreme lies outside the record, [lindex $times 0] to [lindex $times end]"
    }
    set largest 0.0
    foreach t $times v $values {
        if {$t > $t_extreme} {
            set largest [expr {max($largest, $sense * ($final - $v))}]
        }
    }
    return $largest
}

# Largest sample spacing over the span from t_from to t_to
proc measure::max_step {times t_from t_to} {
    CheckSeries max_step $times $times 2
    CheckNumber "max_step start" $t_from
    CheckNumber "max_step end" $t_to
    if {$t_to <= $t_from} {
        error "measure: max_step: span from $t_from to $t_to is empty"
    }
    if {[lindex $times 0] > $t_from || [lindex $times end] < $t_to} {
        error "measure: max_step: the record from [lindex $times 0] to [lindex $times end] does not cover $t_from to $t_to"
    }
    set largest 0.0
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            error "measure: max_step: time falls from $previous to $t"
        }
        if {$t > $t_from && $previous < $t_to} {
            set largest [expr {max($largest, $t - $previous)}]
        }
        set previous $t
    }
    return $largest
}

# A transient record must run to the stop time of its analysis.
proc measure::check_stop {times t_stop} {
    CheckSeries check_stop $times $times 2
    CheckNumber "check_stop stop time" $t_stop
    if {$t_stop <= 0} {
        error "measure: check_stop: stop time $t_stop is not positive"
    }
    set t_end [lindex $times end]
    if {abs($t_end - $t_stop) > 1e-6 * $t_stop} {
        error "measure: check_stop: the record ends at $t_end s, not at the analysis stop time of $t_stop s"
    }
}

# Frequency response

# Plateau point of a band-pass magnitude. Only points at least half the total
# rise above the lowest-frequency level are candidates, so that the flat floor
# below the corner is never taken. Flatness is the steeper of the two one-sided
# slopes in dB per decade, so a resonant peak, whose sides slope both ways,
# scores badly, and the global maximum is left out altogether.
proc measure::PlateauIndex {what freqs mag_db} {
    CheckSeries $what $freqs $mag_db
    set logs [Log10List $what $freqs]
    set count [llength $freqs]
    set floor [lindex $mag_db 0]
    set top [tcl::mathfunc::max {*}$mag_db]
    set top_index [lsearch -exact -real $mag_db $top]
    set rise [expr {$top - $floor}]
    if {$rise <= 0} {
        error "measure: $what: the response never rises above its lowest-frequency level $floor dB"
    }

    set best -1
    set best_slope Inf
    for {set i 0} {$i < $count} {incr i} {
        set m [lindex $mag_db $i]
        if {$i == $top_index || $m < $floor + 0.5 * $rise} {
            continue
        }
        set slope 0.0
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count} {
                continue
            }
            set step [expr {[lindex $logs $j] - [lindex $logs $i]}]
            if {$step == 0} {
                error "measure: $what: repeated frequency [lindex $freqs $i]"
            }
            set slope [expr {max($slope, abs(([lindex $mag_db $j] - $m) / $step))}]
        }
        if {$slope < $best_slope} {
            set best_slope $slope
            set best $i
        }
    }
    if {$best < 0} {
        error "measure: $what: no plateau point apart from the maximum"
    }
    return $best
}

proc measure::highpass {freqs mag_db} {
    set plateau_index [PlateauIndex highpass $freqs $mag_db]
    set plateau [lindex $mag_db $plateau_index]
    set level [expr {$plateau - 3.0}]
    set logs [Log10List highpass $freqs]

    set fhp {}
    for {set i $plateau_index} {$i > 0} {incr i -1} {
        set j [expr {$i - 1}]
        if {[lindex $mag_db $j] <= $level} {
            set fhp [expr {10.0 ** [Cross [lindex $logs $j] [lindex $mag_db $j] \
                [lindex $logs $i] [lindex $mag_db $i] $level]}]
            break
        }
    }
    if {$fhp eq ""} {
        error "measure: highpass: no -3 dB crossing below the plateau of $plateau dB at [lindex $freqs $plateau_index] Hz"
    }

    set peaking [expr {max(0.0, [tcl::mathfunc::max {*}$mag_db] - $plateau)}]
    return [dict create plateau_db $plateau fhp_hz $fhp peaking_db $peaking \
        f_plateau_hz [lindex $freqs $plateau_index]]
}

# A band-pass record must cover both sides of its plateau. Below it the
# response must fall 3 dB, so the high-pass corner is crossed, and its lowest
# decade must be flat within 0.1 dB, because midband_gain takes the floor
# from the first point. Above it the response must fall 3 dB again, so a
# sweep stopped short of the roll-off cannot pass an edge for a plateau.
proc measure::band_coverage {freqs mag_db} {
    set plateau_index [PlateauIndex band_coverage $freqs $mag_db]
    set plateau [lindex $mag_db $plateau_index]
    set f_plateau [lindex $freqs $plateau_index]
    set level [expr {$plateau - 3.0}]

    set below 0
    set above 0
    foreach f $freqs m $mag_db {
        if {$m <= $level} {
            if {$f < $f_plateau} {
                incr below
            } else {
                incr above
            }
        }
    }
    if {$below == 0} {
        error "measure: band_coverage: the record starts at [lindex $freqs 0] Hz without falling 3 dB under its plateau of $plateau dB at $f_plateau Hz"
    }
    if {$above == 0} {
        error "measure: band_coverage: the record ends at [lindex $freqs end] Hz without falling 3 dB under its plateau of $plateau dB at $f_plateau Hz again"
    }

    set f_first [lindex $freqs 0]
    if {[lindex $freqs end] < 10.0 * $f_first} {
        error "measure: band_coverage: the record spans less than a decade"
    }
    set spread 0.0
    foreach f $freqs m $mag_db {
        if {$f <= 10.0 * $f_first} {
            set spread [expr {max($spread, abs($m - [lindex $mag_db 0]))}]
        }
    }
    if {$spread > 0.1} {
        error "measure: band_coverage: the response moves by $spread dB over the lowest decade from $f_first Hz, so the record starts above its floor"
    }
    return [dict create plateau_db $plateau f_plateau_hz $f_plateau]
}

proc measure::midband_gain {freqs mag_db} {
    set plateau_index [PlateauIndex midband_gain $freqs $mag_db]
    return [expr {10.0 ** (([lindex $mag_db $plateau_index] - [lindex $mag_db 0]) / 20.0)}]
}

# Loop gain T with the feedback sign taken out, so a negative-feedback loop
# has T(0) at 0 degrees and pm = 180 + phase(T(fc)). The phase is unwrapped
# from a start within (-180, 180]. A start more than 120 degrees from zero
# is refused, because it means the sign was left in the data.
proc measure::loop_margin {freqs mag_db phase_deg} {
    CheckSeries loop_margin $freqs $mag_db
    CheckSeries loop_margin $freqs $phase_deg
    set logs [Log10List loop_margin $freqs]
    set count [llength $freqs]

    # phase unwrap
    set previous [lindex $phase_deg 0]
    set previous [expr {$previous - 360.0 * ceil(($previous - 180.0) / 360.0)}]
    set phase [list $previous]
    foreach p [lrange $phase_deg 1 end] {
        set p [expr {$p - 360.0 * round(($p - $previous) / 360.0)}]
        lappend phase $p
        set previous $p
    }
    if {abs([lindex $phase 0]) > 120.0} {
        error "measure: loop_margin: loop gain phase [lindex $phase 0] deg at the lowest frequency, expected near 0 for negative feedback"
    }

    # gain crossover
    set fc_index -1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $mag_db [expr {$i - 1}]] >= 0 && [lindex $mag_db $i] < 0} {
            set fc_index $i
            break
        }
    }
    if {$fc_index < 0} {
        error "measure: loop_margin: the loop gain magnitude never falls through 0 dB"
    }
    set j [expr {$fc_index - 1}]
    set log_fc [Cross [lindex $logs $j] [lindex $mag_db $j] [lindex $logs $fc_index] [lindex $mag_db $fc_index] 0.0]
    set phase_fc [expr {[lindex $phase $j] + ([lindex $phase $fc_index] - [lindex $phase $j]) \
        * ($log_fc - [lindex $logs $j]) / ([lindex $logs $fc_index] - [lindex $logs $j])}]
    set result [dict create fc_hz [expr {10.0 ** $log_fc}] pm_deg [expr {180.0 + $phase_fc}] gm_found 0]

    # phase crossover above fc
    set a_log $log_fc
    set a_phase $phase_fc
    set a_mag 0.0
    for {set i $fc_index} {$i < $count} {incr i} {
        set b_log [lindex $logs $i]
        set b_phase [lindex $phase $i]
        set b_mag [lindex $mag_db $i]
        if {($a_phase + 180.0) * ($b_phase + 180.0) <= 0 && $b_phase != $a_phase} {
            set log_180 [Cross $a_log $a_phase $b_log $b_phase -180.0]
            set mag_180 [expr {$a_mag + ($b_mag - $a_mag) * ($log_180 - $a_log) / ($b_log - $a_log)}]
            dict set result gm_found 1
            dict set result gm_db [expr {-$mag_180}]
            dict set result f180_hz [expr {10.0 ** $log_180}]
            break
        }
        set a_log $b_log
        set a_phase $b_phase
        set a_mag $b_mag
    }
    return $result
}

# Loop gain of a break with a series voltage source from the driven node
# to the cut terminal and a current source into the driven node. The
# voltage run (1 V, 0 A) gives the driven node's voltage x, the current
# run (0 V, 1 A) the current i through the voltage source from the cut
# side into the driven node, and T = (i - x) / (1 + x - i) is Tian's loop
# gain with both sides loaded and the feedback sign taken out. Returns
# the magnitude in dB and the phase in degrees, one per frequency.
proc measure::tian_loop_gain {x_re x_im i_re i_im} {
    CheckSeries tian_loop_gain $x_re $x_im 1
    CheckSeries tian_loop_gain $i_re $i_im 1
    if {[llength $x_re] != [llength $i_re]} {
        error "measure: tian_loop_gain: the voltage run has [llength $x_re] points and the current run [llength $i_re]"
    }
    set mag_db {}
    set phase_deg {}
    foreach xr $x_re xi $x_im ir $i_re ii $i_im {
        set num_re [expr {$ir - $xr}]
        set num_im [expr {$ii - $xi}]
        set den_re [expr {1.0 + $xr - $ir}]
        set den_im [expr {$xi - $ii}]
        set den [expr {$den_re * $den_re + $den_im * $den_im}]
        if {$den == 0} {
            error "measure: tian_loop_gain: the loop gain is infinite at one frequency"
        }
        set t_re [expr {($num_re * $den_re + $num_im * $den_im) / $den}]
        set t_im [expr {($num_im * $den_re - $num_re * $den_im) / $den}]
        set t_mag [expr {hypot($t_re, $t_im)}]
        if {$t_mag == 0} {
            error "measure: tian_loop_gain: the loop gain is zero at one frequency"
        }
        lappend mag_db [expr {20.0 * log10($t_mag)}]
        lappend phase_deg [expr {atan2($t_im, $t_re) * 180.0 / acos(-1.0)}]
    }
    return [list $mag_db $phase_deg]
}

# Margins of a loop broken with Tian's two injection runs, read as tables
# with a frequency column, the driven node's real and imaginary parts
# (NODE_re, NODE_im) and the injected current's (inj_re, inj_im). The sweep
# must reach a decade above the crossover. Returns loop_margin's dict with
# freqs, mag_db and phase_deg added.
proc measure::injection_margin {voltage current node} {
    set freqs [measure::column $voltage frequency]
    if {$freqs ne [measure::column $current frequency]} {
        error "measure: injection_margin: the two injection runs have different frequencies"
    }
    lassign [measure::tian_loop_gain \
        [measure::column $voltage ${node}_re] [measure::column $voltage ${node}_im] \
        [measure::column $current inj_re] [measure::column $current inj_im]] mag_db phase_deg
    set result [measure::loop_margin $freqs $mag_db $phase_deg]
    set fc [dict get $result fc_hz]
    if {[lindex $freqs end] < 10.0 * $fc} {
        error "measure: injection_margin: the sweep ends at [lindex $freqs end] Hz, less than a decade above the crossover at $fc Hz"
    }
    return [dict merge $result [dict create freqs $freqs mag_db $mag_db phase_deg $phase_deg]]
}

# Settling and summaries

# Largest distance from the last sample over the last quarter of the record after t_from
proc measure::end_drift {times values t_from} {
    CheckSeries end_drift $times $values 1
    CheckNumber "end_drift start" $t_from
    set t_end [lindex $times end]
    set last [lindex $values end]
    set window [expr {$t_end - 0.25 * ($t_end - $t_from)}]
    set drift 0.0
    foreach t $times v $values {
        if {$t >= $window} {
            set drift [expr {max($drift, abs($v - $last))}]
        }
    }
    return $drift
}

proc measure::settle_time {times values final tolerance} {
    CheckSeries settle_time $times $values 1
    CheckNumber "settle_time final value" $final
    CheckNumber "settle_time tolerance" $tolerance
    if {$tolerance <= 0} {
        error "measure: settle_time: tolerance $tolerance is not positive"
    }
    set index [expr {[llength $values] - 1}]
    if {abs([lindex $values $index] - $final) > $tolerance} {
        error "measure: settle_time: the last sample [lindex $values $index] is outside $final +- $tolerance"
    }
    while {$index > 0 && abs([lindex $values [expr {$index - 1}]] - $final) <= $tolerance} {
        incr index -1
    }
    return [lindex $times $index]
}

proc measure::worst {values_by_name mode} {
    if {$mode ni {min max}} {
        error "measure: worst: mode must be min or max, got '$mode'"
    }
    if {[dict size $values_by_name] == 0} {
        error "measure: worst: no values"
    }
    set worst {}
    dict for {name value} $values_by_name {
        CheckNumber "worst value of $name" $value
        if {[llength $worst] == 0
            || ($mode eq "min" && $value < $worst_value)
            || ($mode eq "max" && $value > $worst_value)} {
            set worst [list $name $value]
            set worst_value $value
        }
    }
    return $worst
}

proc measure::tau_ratio {tau_a tau_b} {
    CheckNumber "tau_ratio first time constant" $tau_a
    CheckNumber "tau_ratio second time constant" $tau_b
    if {$tau_a <= 0 || $tau_b <= 0} {
        error "measure: tau_ratio: time constants must be positive, got $tau_a and $tau_b"
    }
    return [expr {max($tau_a, $tau_b) / min($tau_a, $tau_b)}]
}
