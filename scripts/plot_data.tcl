# Data behind the datasheet plots in doc/plots

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval plots {}

# Records

# Change from the level at the step, in mV, against ms after the step. The
# level is read at the step time, as the function bench reads out_pre.
proc plots::step_response {table column t_step} {
    set times [measure::column $table time]
    set values [measure::column $table $column]
    set level [measure::interp $times $values $t_step]
    set rows {}
    set peak 0.0
    foreach t $times v $values {
        if {$t < $t_step} {
            continue
        }
        set delta [expr {1e3 * ($v - $level)}]
        lappend rows [list [expr {1e3 * ($t - $t_step)}] $delta]
        if {abs($delta) > abs($peak)} {
            set peak $delta
        }
    }
    if {[llength $rows] < 3} {
        error "plots: step_response: [llength $rows] samples after the step at $t_step s"
    }
    return [dict create rows $rows level_v $level peak_mv $peak]
}

# One column against ms after the step, only samples past the step, for a log time axis
proc plots::after_step {table column t_step} {
    set rows {}
    foreach t [measure::column $table time] v [measure::column $table $column] {
        if {$t > $t_step} {
            lappend rows [list [expr {1e3 * ($t - $t_step)}] $v]
        }
    }
    if {[llength $rows] < 3} {
        error "plots: after_step: [llength $rows] samples of $column after the step at $t_step s"
    }
    return $rows
}

# Peak excursion from the level at the step in the step's direction, in mV
# (positive), and its time. The record must reach its stop time, and a peak
# in the last quarter after the step may still be growing, so both fail.
proc plots::edge_peak {table column t_step t_stop direction} {
    switch -- $direction {
        up {set sense 1.0}
        down {set sense -1.0}
        default {error "plots: edge_peak: direction must be up or down, got '$direction'"}
    }
    set times [measure::column $table time]
    set values [measure::column $table $column]
    measure::check_stop $times $t_stop
    set level [measure::interp $times $values $t_step]
    set peak 0.0
    set t_peak $t_step
    foreach t $times v $values {
        if {$t > $t_step && $sense * ($v - $level) > $peak} {
            set peak [expr {$sense * ($v - $level)}]
            set t_peak $t
        }
    }
    if {$t_peak > $t_step + 0.75 * ($t_stop - $t_step)} {
        error "plots: edge_peak: the $direction peak at $t_peak s lies in the last quarter of the record, which ends at $t_stop s"
    }
    return [dict create peak_mv [expr {1e3 * $peak}] t_peak_s $t_peak level_v $level]
}

# Runs of the edge-time sweep (char/plots/edges.sp), one dict a run
proc plots::read_runs {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "direction edge edge_s t_stop"} {
        error "plots: $path has no header 'direction edge edge_s t_stop'"
    }
    set runs {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields direction edge edge_s t_stop
        if {[llength $fields] != 4 || $direction ni {up down}
            || ![measure::IsNumber $edge_s] || ![measure::IsNumber $t_stop]} {
            error "plots: $path line $lineNumber: expected up or down, an edge name and two numbers, got '[string trim $line]'"
        }
        if {$edge_s <= 0 || $t_stop <= $edge_s} {
            error "plots: $path line $lineNumber: edge of $edge_s s with a record to $t_stop s"
        }
        lappend runs [dict create direction $direction edge $edge edge_s $edge_s t_stop $t_stop]
    }
    if {[llength $runs] == 0} {
        error "plots: $path has no runs"
    }
    return $runs
}

# High-pass corner and tau = 1/(2 pi fhp) of a frequency and mag_db table
proc plots::highpass_tau {table} {
    set result [measure::highpass [measure::column $table frequency] [measure::column $table mag_db]]
    set fhp [dict get $result fhp_hz]
    return [dict create fhp_hz $fhp tau_s [expr {1.0 / (2.0 * acos(-1.0) * $fhp)}] \
        plateau_db [dict get $result plateau_db]]
}

# Operating points of the VM sweep (char/plots/tau.sp), one dict a point
proc plots::read_points {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "point im_ua offset_mv adapted"} {
        error "plots: $path has no header 'point im_ua offset_mv adapted'"
    }
    set points {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields point im offset adapted
        if {[llength $fields] != 4 || ![measure::IsNumber $im] || ![measure::IsNumber $offset]
            || $adapted ni {0 1}} {
            error "plots: $path line $lineNumber: expected a point, two numbers and 0 or 1, got '[string trim $line]'"
        }
        if {$im <= 0} {
            error "plots: $path line $lineNumber: VM current $im uA is not positive"
        }
        lappend points [dict create point $point im_ua $im offset_mv $offset adapted $adapted]
    }
    if {[llength $points] == 0} {
        error "plots: $path has no points"
    }
    return $points
}

# Mismatch samples

# The one "peak_mv = number" line of a function bench log
proc plots::log_peak {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^peak_mv = (.*)$} $text]
    if {[llength $found] == 0} {
        error "plots: $path has no line 'peak_mv = number'"
    }
    if {[llength $found] > 2} {
        error "plots: $path has [expr {[llength $found] / 2}] lines 'peak_mv = number'"
    }
    set value [string trim [lindex $found 1]]
    if {![measure::IsNumber $value]} {
        error "plots: $path: peak_mv '$value' is not a finite number"
    }
    return $value
}

# Every CORNER_sample_N folder's peak, by folder name
proc plots::sample_peaks {folder corner} {
    if {![file isdirectory $folder]} {
        error "plots: $folder is not a folder"
    }
    set samples [lsort -dictionary [glob -nocomplain -types d -directory $folder ${corner}_sample_*]]
    if {[llength $samples] == 0} {
        error "plots: $folder holds no ${corner}_sample_* folders"
    }
    set peaks [dict create]
    foreach sample $samples {
        dict set peaks [file tail $sample] [log_peak [file join $sample run.log]]
    }
    return $peaks
}

# Counts in bins of width that start at whole multiples of it, as {centre count} rows
proc plots::histogram {values width} {
    measure::CheckNumber "histogram bin width" $width
    if {$width <= 0} {
        error "plots: histogram: bin width $width is not positive"
    }
    if {[llength $values] == 0} {
        error "plots: histogram: no values"
    }
    set counts [dict create]
    foreach value $values {
        measure::CheckNumber "histogram value" $value
        dict incr counts [expr {int(floor($value / $width))}]
    }
    set rows {}
    set bins [dict keys $counts]
    for {set bin [tcl::mathfunc::min {*}$bins]} {$bin <= [tcl::mathfunc::max {*}$bins]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend rows [list [expr {($bin + 0.5) * $width}] $count]
    }
    return $rows
}

proc plots::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "plots: mean_sigma: $count values, at least 2 are needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Output

# Blocks for gnuplot's index, each a title and its rows. The file is written
# in one go, so a failed run leaves no partial data behind.
proc plots::write_blocks {path columns blocks} {
    if {[llength $blocks] == 0} {
        error "plots: no data for $path"
    }
    set text ""
    foreach {title rows} $blocks {
        if {[llength $rows] == 0} {
            error "plots: block '$title' of $path is empty"
        }
        append text "# $title\n# $columns\n"
        foreach row $rows {
            append text [join [lmap value $row {format %.6g $value}] " "] \n
        }
        append text "\n\n"
    }
    set part $path.part
    set channel [open $part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $path
}
