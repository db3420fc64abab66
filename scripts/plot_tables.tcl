# Writes one gnuplot data file for a plot in doc/plots and prints its figures

source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

proc usage {} {
    error "usage: plot_tables.tcl contrast|transimpedance|adaptation|tau|edges|spread OUTPUT.dat ARGUMENTS"
}

# contrast OUT BACKGROUND FOLDER ...: contrast_up.txt and contrast_down.txt of char/plots/contrast.sp
proc contrast {output arguments} {
    if {[llength $arguments] == 0 || [llength $arguments] % 2} {
        error "contrast: expected background and folder pairs, got '$arguments'"
    }
    set blocks {}
    foreach {background folder} $arguments {
        set meta_path [file join $folder contrast_meta.txt]
        set t_step [meta_value [read_meta $meta_path] $meta_path t_step]
        foreach edge {up down} {
            set table [measure::read_table [file join $folder contrast_$edge.txt]]
            set result [plots::step_response $table out $t_step]
            lappend blocks "$background $edge" [dict get $result rows]
            puts [format "contrast %s %s: OUT at %.1f mV before the step, peak %+.2f mV" \
                $background $edge [expr {1e3 * [dict get $result level_v]}] [dict get $result peak_mv]]
        }
    }
    plots::write_blocks $output "time_ms out_change_mv" $blocks
}

# transimpedance OUT FOLDER SETTING BACKGROUND ...: hipass tables of a signoff run
proc transimpedance {output arguments} {
    set folder [lindex $arguments 0]
    set pairs [lrange $arguments 1 end]
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "transimpedance: expected a folder, then setting and background pairs, got '$arguments'"
    }
    set blocks {}
    foreach {setting background} $pairs {
        set table [measure::read_table [file join $folder hipass_${setting}_$background.txt]]
        set result [plots::highpass_tau $table]
        set rows [lmap f [measure::column $table frequency] m [measure::column $table mag_db] {list $f $m}]
        lappend blocks "$setting $background" $rows
        puts [format "transimpedance %s %s: fhp %.4g Hz, plateau %.2f dB Ohm" \
            $setting $background [dict get $result fhp_hz] [dict get $result plateau_db]]
    }
    plots::write_blocks $output "frequency_hz transimpedance_db_ohm" $blocks
}

# adaptation OUT FOLDER: adapt tables of a signoff run, V1 after each step
proc adaptation {output arguments} {
    if {[llength $arguments] != 1} {
        error "adaptation: expected one folder, got '$arguments'"
    }
    set folder [lindex $arguments 0]
    set meta_path [file join $folder adapt_meta.txt]
    set meta [read_meta $meta_path]
    set blocks {}
    foreach setting {slow mid fast} {
        foreach edge {up down} {
            set t_step [meta_value $meta $meta_path t_$edge]
            set table [measure::read_table [file join $folder adapt_${setting}_$edge.txt]]
            set times [measure::column $table time]
            set v1 [measure::column $table v1]
            set result [measure::adapt_tau $times $v1 $t_step]
            lappend blocks "$setting $edge" [plots::after_step $table v1 $t_step]
            puts [format "adaptation %s %s: V1 from %.3f V to %.3f V, extreme %.3f V, tau %.4g ms" \
                $setting $edge [dict get $result start_level] [dict get $result final] \
                [dict get $result extreme] [expr {1e3 * [dict get $result tau]}]]
        }
    }
    plots::write_blocks $output "time_ms v1_v" $blocks
}

# tau OUT LEFT_OUT CORNER FOLDER ...: char/plots/tau.sp runs. Each corner
# gives a block of the grid and a block of the three settings.
proc tau {output arguments} {
    set left_out_path [lindex $arguments 0]
    set pairs [lrange $arguments 1 end]
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "tau: expected a left-out file, then corner and folder pairs, got '$arguments'"
    }
    set blocks {}
    set left_out {}
    foreach {corner folder} $pairs {
        set grid {}
        set settings {}
        foreach point [plots::read_points [file join $folder tau_points.txt]] {
            set name [dict get $point point]
            set im [dict get $point im_ua]
            set offset [dict get $point offset_mv]
            if {![dict get $point adapted]} {
                lappend left_out [format "%s %s (%.3g uA): V1 - VPL = %+.1f mV" $corner $name $im $offset]
                continue
            }
            set result [plots::highpass_tau [measure::read_table [file join $folder tau_$name.txt]]]
            set row [list $im [expr {1e3 * [dict get $result tau_s]}] [dict get $result fhp_hz]]
            if {[string match im_* $name]} {
                lappend settings $row
            } else {
                lappend grid $row
            }
            puts [format "tau %s %s (%.3g uA): fhp %.4g Hz, tau %.4g ms, V1 - VPL %+.2f mV" \
                $corner $name $im [dict get $result fhp_hz] [lindex $row 1] $offset]
        }
        if {[llength $grid] == 0} {
            error "tau: no adapted point of the grid at $corner"
        }
        if {[llength $settings] == 0} {
            error "tau: no adapted VM setting at $corner"
        }
        lappend blocks "$corner grid" [lsort -real -index 0 $grid]
        lappend blocks "$corner settings" [lsort -real -index 0 $settings]
    }
    plots::write_blocks $output "im_ua tau_ms fhp_hz" $blocks

    set channel [open $left_out_path w]
    foreach line $left_out {
        puts $channel $line
    }
    close $channel
}

# edges OUT SETTING FOLDER ...: char/plots/edges.sp runs, peak at OUT
# against edge time, a block a setting
proc edges {output arguments} {
    if {[llength $arguments] == 0 || [llength $arguments] % 2} {
        error "edges: expected setting and folder pairs, got '$arguments'"
    }
    set blocks {}
    foreach {setting folder} $arguments {
        set meta_path [file join $folder edges_meta.txt]
        set t_step [meta_value [read_meta $meta_path] $meta_path t_step]
        set peaks [dict create]
        foreach run [plots::read_runs [file join $folder edges_runs.txt]] {
            dict with run {}
            set name edges_${direction}_$edge.txt
            if {[catch {plots::edge_peak [measure::read_table [file join $folder $name]] out \
                    $t_step $t_stop $direction} result]} {
                error "edges: $setting $name: $result"
            }
            dict set peaks $edge_s $direction [dict get $result peak_mv]
            puts [format "edges %s %s %s: OUT at %.1f mV before the step, peak %.2f mV at %.4g ms after it" \
                $setting $direction $edge [expr {1e3 * [dict get $result level_v]}] \
                [dict get $result peak_mv] [expr {1e3 * ([dict get $result t_peak_s] - $t_step)}]]
        }
        set rows {}
        foreach edge_s [lsort -real [dict keys $peaks]] {
            foreach direction {up down} {
                if {![dict exists $peaks $edge_s $direction]} {
                    error "edges: $setting has no $direction step with a $edge_s s edge"
                }
            }
            lappend rows [list [expr {1e6 * $edge_s}] [dict get $peaks $edge_s up] [dict get $peaks $edge_s down]]
        }
        lappend blocks $setting $rows
    }
    plots::write_blocks $output "edge_us up_mv down_mv" $blocks
}

# spread OUT FOLDER CORNER: peak_mv of every mismatch sample of a function run
proc spread {output arguments} {
    if {[llength $arguments] != 2} {
        error "spread: expected a folder and a corner, got '$arguments'"
    }
    lassign $arguments folder corner
    set peaks [dict values [plots::sample_peaks $folder $corner]]
    lassign [plots::mean_sigma $peaks] mean sigma
    plots::write_blocks $output "peak_mv_bin_centre samples" \
        [list "$corner mismatch samples" [plots::histogram $peaks 0.5]]
    puts [format "spread %s: %d samples, mean %.2f mV, sigma %.2f mV, least %.2f mV, greatest %.2f mV" \
        $corner [llength $peaks] $mean $sigma [tcl::mathfunc::min {*}$peaks] [tcl::mathfunc::max {*}$peaks]]
}

set arguments [lassign $argv command output]
if {$command ni {contrast transimpedance adaptation tau edges spread} || $output eq ""} {
    usage
}
$command $output $arguments
