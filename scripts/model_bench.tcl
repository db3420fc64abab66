# Model bench: characterise the leaf cells, run the real-number model and the
# extracted pixel at 1 nA, and compare their high-pass corners

source [file join [file dirname [file normalize [info script]]] post_common.tcl]
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] model_run.tcl]

set settings {slow mid fast}
set backgrounds {100p 1n 10n}
set ibg 1e-9
set depth 0.01

proc table_columns {path args} {
    set table [measure::read_table $path]
    set result {}
    foreach name $args {
        lappend result [measure::column $table $name]
    }
    return $result
}

# the deck's text with the probe names of this netlist
proc copy_deck {root folder name edits} {
    set text [read_file [file join $root benches model $name]]
    foreach {from to} $edits {
        set text [string map [list $from $to] $text]
    }
    write_file [file join $folder $name] $text
}

# Characterisation

proc characterise {root folder wiring} {
    global backgrounds settings
    set params [dict create]

    # tile wiring of pixel 0
    set lines {}
    foreach {key name} {c1 cw_c1 vpl cw_vpl v1 cw_v1 pd cw_pd pd_v1 cw_pd_v1 pd_vpl cw_pd_vpl} {
        lappend lines ".param $name=[format %.6g [dict get $wiring $key]]"
    }
    write_file [file join $folder tile_wiring.inc] [join $lines \n]\n

    # divider
    copy_deck $root $folder divider.sp {}
    run_ngspice model divider.sp
    set meta [read_meta divider.txt]
    set c1 [expr {[meta_value $meta divider.txt c1] + [dict get $wiring c1]}]
    set ct [expr {[meta_value $meta divider.txt ct] + [dict get $wiring c1] + [dict get $wiring vpl] \
        + [dict get $wiring pd_vpl]}]
    dict set params C1 $c1
    dict set params CT $ct

    # front end
    copy_deck $root $folder front.sp {}
    run_ngspice model front.sp
    lassign [table_columns front_law.txt iph vpl] currents levels
    set decades {}
    foreach current $currents {
        lappend decades [expr {log10($current / 1e-9)}]
    }
    set vpl_at [dict create]
    foreach background $backgrounds decade {-1 0 1} {
        dict set vpl_at $background [measure::interp $decades $levels $decade]
    }
    set inner_decades {}
    set inner_levels {}
    foreach decade $decades level $levels {
        if {$decade >= -1.001 && $decade <= 1.001} {
            lappend inner_decades $decade
            lappend inner_levels $level
        }
    }
    dict set params VPL_1N [dict get $vpl_at 1n]
    dict set params S_DEC [dict get [model::line_fit $inner_decades $inner_levels] slope]

    lassign [table_columns front_open.txt v-sweep v1_open] forced outputs
    set vpl_1n [dict get $vpl_at 1n]
    set v1_low [measure::interp $forced $outputs [expr {$vpl_1n - 1e-3}]]
    set v1_high [measure::interp $forced $outputs [expr {$vpl_1n + 1e-3}]]
    if {$v1_high >= $v1_low} {
        error "model: the front's V1 does not fall as VPL rises at 1 nA"
    }
    dict set params BETA [expr {2e-3 / ($v1_low - $v1_high)}]
    dict set params V1_MIN [tcl::mathfunc::min {*}$outputs]
    dict set params V1_MAX [tcl::mathfunc::max {*}$outputs]

    foreach background $backgrounds key {100P 1N 10N} {
        lassign [table_columns receptor_$background.txt frequency mag_db phase_deg] freqs mags phases
        set receptor [model::receptor $freqs $mags $phases]
        dict set params FN_$key [dict get $receptor fn_hz]
        dict set params ZETA_$key [dict get $receptor zeta]
    }

    # adaptive element
    set lines {}
    foreach background $backgrounds {
        lappend lines ".param vpl_$background=[format %.9g [dict get $vpl_at $background]]"
        lappend lines ".csparam vpl_$background=[format %.9g [dict get $vpl_at $background]]"
    }
    write_file [file join $folder model_point.inc] [join $lines \n]\n
    copy_deck $root $folder adapt.sp {}
    run_ngspice model adapt.sp
    set listed [read_meta adapt_vm.txt]
    set vm_meta [dict create]
    foreach setting $settings {
        dict set vm_meta $setting [meta_value $listed adapt_vm.txt $setting]
    }
    set laws [dict create]
    foreach setting $settings {
        foreach background $backgrounds {
            lassign [table_columns law_${setting}_$background.txt delta current] deltas currents
            dict set laws $setting $background [model::q1_law $deltas $currents]
        }
    }

    # conductance at 1 nA through the three settings
    set vm_ref [dict get $vm_meta mid]
    set xs {}
    set ys {}
    foreach setting $settings {
        lappend xs [expr {[dict get $vm_meta $setting] - $vm_ref}]
        lappend ys [expr {log([dict get $laws $setting 1n slope])}]
    }
    lassign [model::quadratic_through $xs $ys] log_slope k_vm k_vm2

    # slope in VPL over the three backgrounds at each setting, then its change with VM
    set vpls {}
    foreach background $backgrounds {
        lappend vpls [dict get $vpl_at $background]
    }
    set vm_shifts {}
    set vpl_slopes {}
    foreach setting $settings {
        set logs {}
        foreach background $backgrounds {
            lappend logs [expr {log([dict get $laws $setting $background slope])}]
        }
        lappend vm_shifts [expr {[dict get $vm_meta $setting] - $vm_ref}]
        lappend vpl_slopes [dict get [model::line_fit $vpls $logs] slope]
    }
    set vpl_fit [model::line_fit $vm_shifts $vpl_slopes]
    dict set params G_REF [expr {exp($log_slope)}]
    dict set params VM_REF $vm_ref
    dict set params K_VPL [dict get $vpl_fit intercept]
    dict set params K_VPL_VM [dict get $vpl_fit slope]
    dict set params K_VM $k_vm
    dict set params K_VM2 $k_vm2
    dict set params V_UP [dict get $laws mid 1n v_up]
    dict set params V_DOWN [dict get $laws mid 1n v_down]
    dict set params I_LEAK [dict get $laws mid 1n leak]

    # follower
    copy_deck $root $folder buffer.sp {}
    run_ngspice model buffer.sp
    lassign [table_columns buffer_dc.txt v-sweep out] inputs outputs
    set fit [model::line_fit $inputs $outputs]
    dict set params A_BUF [dict get $fit slope]
    dict set params V_BUF [expr {-[dict get $fit intercept] / [dict get $fit slope]}]
    lassign [table_columns buffer_ac.txt frequency mag_db] freqs mags
    set level [expr {[lindex $mags 0] - 3.0}]
    set f3 {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $mags $i] <= $level} {
            set j [expr {$i - 1}]
            set f3 [expr {10 ** [measure::Cross [expr {log10([lindex $freqs $j])}] [lindex $mags $j] \
                [expr {log10([lindex $freqs $i])}] [lindex $mags $i] $level]}]
            break
        }
    }
    if {$f3 eq ""} {
        error "model: the follower has no -3 dB point below 100 MHz"
    }
    dict set params F_BUF $f3

    return [dict create params $params vm $vm_meta]
}

# Run

if {[catch {
    set folder [signoff_dir]
    set root [pwd]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set wiring [model::wiring [read_file $netlist]]

    set lines [list ".include $header" ".include $netlist"]
    foreach name {ardlam_bench.spice ardlam_fixture.spice} {
        lappend lines ".include [file join $root benches include $name]"
    }
    write_file [file join $folder model_cells.inc] [join $lines \n]\n
    write_spiceinit $folder
    cd $folder

    set result [characterise $root $folder $wiring]
    set params [dict get $result params]
    model::write_params $folder $params
    foreach {name value} $params {
        puts "param_[string tolower $name] = [format %.6g $value]"
    }
    puts "tile_wiring_flat = [dict get $wiring flat]"

    if {[dict get $wiring flat]} {
        set probes {V1_PROBE xtile.xpix0_v1 VPL_PROBE xtile.xpix0_vpl}
    } else {
        set probes {V1_PROBE xtile.xpix0.v1 VPL_PROBE xtile.xpix0.vpl}
    }
    copy_deck $root $folder pixel.sp $probes
    run_ngspice model pixel.sp

    foreach setting $settings {
        set vm [dict get $result vm $setting]
        set fhp_model [model::highpass_corner $root $folder $params $vm $ibg $depth $setting 20]
        lassign [table_columns pixel_$setting.txt frequency mag_db] freqs mags
        set fhp_pixel [dict get [measure::highpass $freqs $mags] fhp_hz]
        set error_pct [expr {100.0 * abs($fhp_model - $fhp_pixel) / $fhp_pixel}]
        emit vm_${setting}_v $vm
        emit fhp_model_${setting}_hz $fhp_model
        emit fhp_pixel_${setting}_hz $fhp_pixel
        emit fhp_model_hz $fhp_model
        emit fhp_pixel_hz $fhp_pixel
        emit fhp_error_pct $error_pct
    }
    cd $root
} message]} {
    puts stderr $message
    exit 1
}
