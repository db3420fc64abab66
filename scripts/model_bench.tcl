# Model bench: characterise the leaf cells, then set the real-number model
# beside the extracted pixel, for the high-pass corner at 1 nA and, at tt, for
# the decade steps ending at 1 nA

source [file join [file dirname [file normalize [info script]]] post_common.tcl]
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] model_run.tcl]

set settings {slow mid fast}
set backgrounds {100p 1n 10n}
set ibg 1e-9
set depth 0.01

# decade steps: step time, edge, the 0.2 us grid over the first 2 ms after
# the step, and each setting's record and its time step beyond the grid
set step_timing [dict create t_step 100e-6 t_edge 10e-6 t_grid 0.2e-6 t_fine 2e-3]
set step_records [dict create \
    slow {t_stop 20.1e-3 t_max 20e-6 grid_shift 0 period_tail 5e-6} \
    mid {t_stop 2.2e-3 t_max 0.2e-6 grid_shift 1 period_tail 0.2e-6} \
    fast {t_stop 2.2e-3 t_max 0.2e-6 grid_shift 1 period_tail 0.2e-6}]
set step_edges {up {1e-10 10} down {1e-8 0.1}}
set settle_band 0.01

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

proc characterise {root folder wiring supply temp} {
    global backgrounds settings
    set params [dict create VDD $supply TEMP $temp IPH_MIN 1e-11 IPH_MAX 1e-7]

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

    # front end: adapted law, Q5 and the amplifier at forced pins
    copy_deck $root $folder front.sp {}
    run_ngspice model front.sp
    lassign [table_columns front_law.txt iph vpl pd] currents levels pds
    set decades {}
    foreach current $currents {
        lappend decades [expr {log10($current / 1e-9)}]
    }
    set vpl_at [dict create]
    set pd_at [dict create]
    foreach background $backgrounds decade {-1 0 1} {
        dict set vpl_at $background [measure::interp $decades $levels $decade]
        dict set pd_at $background [measure::interp $decades $pds $decade]
    }
    set vpl_1n [dict get $vpl_at 1n]
    set pd_1n [dict get $pd_at 1n]
    dict set params VPL_1N $vpl_1n
    dict set params PD_1N $pd_1n

    set gates {}
    set sources {}
    set fives {}
    foreach {name column} {q5_gate.txt gate q5_source.txt source} {
        lassign [table_columns $name v-sweep i5] swept values
        foreach level $swept value $values {
            if {$value > 1e-11 && $value < 3e-6} {
                lappend gates [expr {$column eq "gate" ? $level : $vpl_1n}]
                lappend sources [expr {$column eq "gate" ? $pd_1n : $level}]
                lappend fives $value
            }
        }
    }
    set q5 [model::ekv_fit [list $gates $sources] $fives 1e-12 1e-3]
    lassign [dict get $q5 coefficients] - k_gate k_source
    dict set params S5 [expr {1.0 / $k_gate}]
    dict set params U5 [expr {-1.0 / $k_source}]
    dict set params I_S5 [dict get $q5 i_s]

    lassign [table_columns front_amp.txt index pd] indices pd_levels
    lassign [table_columns amp_4.txt v-sweep i6 i2] v1s loads sinks
    if {abs([lindex $pd_levels 4] - $pd_1n) > 1e-6} {
        error "model: the amplifier's middle sweep is not at PD's adapted level"
    }
    set load [model::load_law $v1s $loads $vpl_1n $supply]
    dict set params I_AMP [dict get $load current]
    dict set params VE6 [dict get $load early]
    dict set params U6 [dict get $load knee]
    set q2 {}
    foreach index $indices {
        lassign [table_columns amp_[expr {int($index)}].txt v-sweep i2] v1s sinks
        lappend q2 [measure::interp $v1s $sinks $vpl_1n]
    }
    set q2_fit [model::ekv_fit [list $pd_levels] $q2 1e-12 1e-3]
    dict set params U2 [expr {1.0 / [lindex [dict get $q2_fit coefficients] 1]}]
    dict set params I_S2 [dict get $q2_fit i_s]
    lassign [table_columns amp_4.txt v-sweep i2] v1s sinks
    dict set params VE2 [model::early_voltage $v1s $sinks $vpl_1n]

    set targets [dict create]
    foreach background $backgrounds {
        lassign [table_columns receptor_$background.txt frequency mag_db phase_deg] freqs mags phases
        dict set targets $background [model::receptor $freqs $mags $phases]
    }

    # adaptive element: VM, Q1's law and the pair, VB's response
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
    set vm_ref [dict get $vm_meta mid]

    set sweeps [dict create]
    set pair_v1 {}
    set pair_vb {}
    set pair_vm {}
    set pair_current {}
    foreach setting $settings {
        foreach background $backgrounds {
            lassign [table_columns law_${setting}_$background.txt v-sweep delta current vb pair] \
                v1s deltas currents vbs pairs
            set held [expr {[lindex $v1s 0] - [lindex $deltas 0]}]
            if {abs($held - [dict get $vpl_at $background]) > 1e-3} {
                error "model: the law sweep at $setting and $background held VPL at $held V, not at [dict get $vpl_at $background] V"
            }
            set rest [model::sweep_rest $deltas $currents $vbs]

            # the large-signal fits take every tenth point, 10 mV apart
            set sparse_deltas {}
            set less {}
            set sparse_vbs {}
            foreach delta [lrange $deltas 0 end] current $currents vb $vbs v1 $v1s pair $pairs \
                index [lsearch -all $deltas *] {
                if {$index % 10 == 0} {
                    lappend sparse_deltas $delta
                    lappend less [expr {$current - [dict get $rest leak]}]
                    lappend sparse_vbs $vb
                    lappend pair_v1 $v1
                    lappend pair_vb $vb
                    lappend pair_current $pair
                    lappend pair_vm [dict get $vm_meta $setting]
                }
            }
            dict set sweeps $setting $background [dict create deltas $sparse_deltas currents $less \
                vbs $sparse_vbs rest $rest all_deltas $deltas raw $currents all_vbs $vbs]
        }
    }

    # conductance at 1 nA through the three settings
    set xs {}
    set ys {}
    foreach setting $settings {
        lappend xs [expr {[dict get $vm_meta $setting] - $vm_ref}]
        lappend ys [expr {log([dict get $sweeps $setting 1n rest g])}]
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
            lappend logs [expr {log([dict get $sweeps $setting $background rest g])}]
        }
        lappend vm_shifts [expr {[dict get $vm_meta $setting] - $vm_ref}]
        lappend vpl_slopes [dict get [model::line_fit $vpls $logs] slope]
    }
    set vpl_fit [model::line_fit $vm_shifts $vpl_slopes]

    # Q1's gate slope over the settings, growth at a fixed gate, strong inversion
    set groups {}
    set rest_vbs {}
    set rest_gs {}
    set all {}
    foreach setting $settings {
        foreach background $backgrounds {
            set sweep [dict get $sweeps $setting $background]
            lappend groups $background
            lappend rest_vbs [dict get $sweep rest vb]
            lappend rest_gs [dict get $sweep rest g]
            lappend all $sweep
        }
    }
    set v_g [model::gate_slope $groups $rest_vbs $rest_gs]
    set middle [dict get $sweeps mid 1n]
    set growth [model::q1_growth [dict get $middle all_deltas] [dict get $middle raw] [dict get $middle all_vbs] \
        [dict get $middle rest] $v_g]
    set law [dict create v_g $v_g u_f [dict get $growth u_f] u_r [dict get $growth u_r]]
    set i_s1 [model::q1_specific $all $law]

    # pair about the adapted point at 1 nA and the middle setting
    set vb_ref [dict get $middle rest vb]
    set pair [model::pair_fit $pair_v1 $pair_vb $pair_vm $pair_current $vb_ref $vm_ref]

    dict set params C1 $c1
    dict set params CT $ct
    dict set params G_REF [expr {exp($log_slope)}]
    dict set params VM_REF $vm_ref
    dict set params K_VPL [dict get $vpl_fit intercept]
    dict set params K_VPL_VM [dict get $vpl_fit slope]
    dict set params K_VM $k_vm
    dict set params K_VM2 $k_vm2
    dict set params U_F [dict get $growth u_f]
    dict set params U_R [dict get $growth u_r]
    dict set params V_G $v_g
    dict set params I_S1 $i_s1
    dict set params I_LEAK [dict get $middle rest leak]
    foreach name {I_S4 VT4 U4G U4S I3_REF} {
        dict set params $name [dict get $pair $name]
    }
    dict set params VB_REF $vb_ref
    dict set params U3 [dict get $pair U3]
    dict set params U3M [dict get $pair U3M]

    # CC and VB's own capacitance from VB's response, at the pair's rest
    lassign [table_columns gate_mid.txt frequency mag] freqs mags
    set rest_point [model::small_signal $params 1e-9 $vpl_1n $pd_1n $vm_ref]
    set gate [model::gate_caps $freqs $mags [dict get $rest_point g_total]]

    # follower
    copy_deck $root $folder buffer.sp {}
    run_ngspice model buffer.sp
    lassign [table_columns buffer_dc.txt v-sweep out] inputs outputs
    set fit [model::line_fit $inputs $outputs]
    set a_buf [dict get $fit slope]
    set v_buf [expr {-[dict get $fit intercept] / [dict get $fit slope]}]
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

    # PD's and V1's capacitances and Q2's Miller term from the receptor
    # response, with the adaptive element's own CC and VB as the receptor deck has them
    set points [dict create]
    foreach background $backgrounds current {1e-10 1e-9 1e-8} {
        dict set points $background [model::small_signal $params $current [dict get $vpl_at $background] \
            [dict get $pd_at $background] $vm_ref]
    }
    set cell_caps [dict create cc [dict get $gate cc] c_vb [dict get $gate c_vb]]
    lassign [table_columns receptor_1n.txt frequency] freqs
    set nodes [model::node_caps $params $cell_caps \
        [dict create fn_1n [dict get $targets 1n fn_hz] zeta_1n [dict get $targets 1n zeta] \
            zeta_10n [dict get $targets 10n zeta]] $points $freqs]
    set receptor_model [dict create]
    foreach background $backgrounds {
        lassign [model::receptor_response $params [dict merge $cell_caps $nodes] [dict get $points $background] \
            $freqs] mags phases
        dict set receptor_model $background [model::receptor $freqs $mags $phases]
    }

    # parameters in the model's order
    set ordered [dict create]
    foreach name {VDD TEMP IPH_MIN IPH_MAX VPL_1N PD_1N S5 U5 I_S5 I_AMP VE6 U6 U2 I_S2 VE2} {
        dict set ordered $name [dict get $params $name]
    }
    dict set ordered C_PD [dict get $nodes c_pd]
    dict set ordered C_V1 [dict get $nodes c_v1]
    dict set ordered C_M [dict get $nodes c_m]
    dict set ordered C1 $c1
    dict set ordered CT $ct
    dict set ordered CC [expr {[dict get $gate cc] + [dict get $wiring vb_v1]}]
    dict set ordered C_VB [expr {[dict get $gate c_vb] + [dict get $wiring vb]}]
    foreach name {G_REF VM_REF K_VPL K_VPL_VM K_VM K_VM2 U_F U_R V_G I_S1 I_LEAK
                  I_S4 VT4 U4G U4S I3_REF VB_REF U3 U3M} {
        dict set ordered $name [dict get $params $name]
    }
    dict set ordered A_BUF $a_buf
    dict set ordered V_BUF $v_buf
    dict set ordered F_BUF $f3

    return [dict create params $ordered vm $vm_meta targets $targets receptor $receptor_model \
        fits [dict create q5_rms [dict get $q5 rms] q2_rms [dict get $q2_fit rms] q4_rms [dict get $pair q4_rms]]]
}

# Decade steps

# the grid's breakpoints and the step timing, for the steps deck
proc write_step_timing {folder} {
    global step_timing step_records settings
    dict with step_timing {}
    set lines {}
    foreach name {t_step t_edge t_grid} {
        lappend lines ".param $name=[dict get $step_timing $name]"
        lappend lines ".csparam $name=[dict get $step_timing $name]"
    }
    foreach setting $settings {
        foreach name {t_stop t_max grid_shift} {
            lappend lines ".csparam ${name}_$setting=[dict get $step_records $setting $name]"
        }
    }
    lappend lines ".param grid_shift=0"
    set points [list "0 0"]
    set count [expr {int(round($t_fine / $t_grid))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend points "[format %.10g [expr {$t_step + $k * $t_grid}]] [expr {$k % 2}]"
    }
    lappend lines "vgrid GRID 0 PWL([join $points "\n+ "]) td={grid_shift}"
    lappend lines "rgrid GRID 0 1meg"
    write_file [file join $folder steps_timing.inc] [join $lines \n]\n
}

proc step_case {root folder params vm setting edge} {
    global step_timing step_records step_edges settle_band
    lassign [dict get $step_edges $edge] start ratio
    set record [dict get $step_records $setting]
    set t_stop [dict get $record t_stop]
    set t_step [dict get $step_timing t_step]

    lassign [table_columns steps_${setting}_$edge.txt time v1 out] times v1s outs
    set grid [dict get $step_timing t_grid]
    set largest [model::largest_step $times $t_step [expr {$t_step + [dict get $step_timing t_fine]}]]
    if {$largest > $grid * (1.0 + 1e-6)} {
        error "model: the $setting $edge step's record takes a step of $largest s within 2 ms of the step"
    }
    set pixel [model::step_figures $times $v1s $outs $t_step $t_stop $edge $settle_band]

    model::icarus $root $folder ardlam_step_tb {ardlam_pixel.sv ardlam_step_tb.sv} \
        [list IBG $start RATIO $ratio VM $vm T_STEP $t_step T_EDGE [dict get $step_timing t_edge] \
            T_FINE [dict get $step_timing t_fine] T_STOP $t_stop PERIOD [dict get $step_timing t_grid] \
            PERIOD_TAIL [dict get $record period_tail]] step
    file rename -force model_step.txt model_step_${setting}_$edge.txt
    lassign [table_columns model_step_${setting}_$edge.txt time v1 out] times v1s outs
    set model [model::step_figures $times $v1s $outs $t_step $t_stop $edge $settle_band]
    return [list $pixel $model]
}

# Run

if {[catch {
    set folder [signoff_dir]
    set root [pwd]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "bench: $name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set wiring [model::wiring [read_file $netlist]]

    set lines [list ".include $header" ".include $netlist"]
    foreach name {ardlam_bench.spice ardlam_fixture.spice} {
        lappend lines ".include [file join $root benches include $name]"
    }
    write_file [file join $folder model_cells.inc] [join $lines \n]\n
    write_spiceinit $folder
    cd $folder

    set result [characterise $root $folder $wiring $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
    set params [dict get $result params]
    model::write_params $folder $params \
        "Generated by scripts/model_bench.tcl at $corner (make model-params); do not edit"
    foreach {name value} $params {
        puts "param_[string tolower $name] = [format %.6g $value]"
    }
    foreach background $backgrounds {
        foreach {key name} {fn_hz fn zeta zeta} {
            puts "receptor_${name}_${background}_pixel = [format %.6g [dict get $result targets $background $key]]"
            puts "receptor_${name}_${background}_model = [format %.6g [dict get $result receptor $background $key]]"
        }
    }
    foreach {name value} [dict get $result fits] {
        puts "fit_$name = [format %.4g $value]"
    }
    puts "tile_wiring_flat = [dict get $wiring flat]"

    if {[dict get $wiring flat]} {
        set probes {V1_PROBE xtile.xpix0_v1 VPL_PROBE xtile.xpix0_vpl VB_PROBE xtile.xpix0_xadapt_vb}
    } else {
        set probes {V1_PROBE xtile.xpix0.v1 VPL_PROBE xtile.xpix0.vpl VB_PROBE xtile.xpix0.xadapt.vb}
    }

    # high-pass corner at 1 nA
    copy_deck $root $folder pixel.sp $probes
    run_ngspice model pixel.sp
    set fhp_pixels [dict create]
    foreach setting $settings {
        set vm [dict get $result vm $setting]
        set fhp_model [model::highpass_corner $root $folder $params $vm $ibg $depth $setting 20]
        lassign [table_columns pixel_$setting.txt frequency mag_db] freqs mags
        measure::band_coverage $freqs $mags
        set fhp_pixel [dict get [measure::highpass $freqs $mags] fhp_hz]
        dict set fhp_pixels $setting $fhp_pixel
        set error_pct [expr {100.0 * abs($fhp_model - $fhp_pixel) / $fhp_pixel}]
        emit vm_${setting}_v $vm
        emit fhp_model_${setting}_hz $fhp_model
        emit fhp_pixel_${setting}_hz $fhp_pixel
        emit fhp_model_hz $fhp_model
        emit fhp_pixel_hz $fhp_pixel
        emit fhp_error_pct $error_pct
    }

    # The model as it ships, on the committed tt set and on the module's own
    # defaults, against the same corners. The set characterised above is not
    # the one a chip simulation reads, so this keeps the two from drifting apart.
    # Each runs in a folder of its own, because iverilog finds an include in
    # the working folder before its -I path.
    if {$corner eq "tt"} {
        set sources [list file [model::read_params [file join $root model params ardlam_params_tt.svh]] \
            defaults [model::read_defaults [file join $root model ardlam_pixel.sv]]]
        foreach {name shipped_params} $sources {
            set shipped [file join $folder shipped_$name]
            file mkdir $shipped
            if {$name eq "file"} {
                file copy -force [file join $root model params ardlam_params_tt.svh] \
                    [file join $shipped ardlam_params.svh]
            }
            cd $shipped
            foreach setting $settings {
                set fhp_pixel [dict get $fhp_pixels $setting]
                set fhp [model::highpass_corner $root $shipped $shipped_params [dict get $result vm $setting] \
                    $ibg $depth $setting 20 [expr {$name eq "defaults"}]]
                emit fhp_shipped_${name}_${setting}_hz $fhp
                emit shipped_error_pct [expr {100.0 * abs($fhp - $fhp_pixel) / $fhp_pixel}]
            }
            cd $folder
        }
    }

    # Decade steps ending at 1 nA. The step rows are the specification's at
    # tt only, so the other corners characterise and compare the corner alone.
    if {$corner eq "tt"} {
        write_step_timing $folder
        copy_deck $root $folder steps.sp $probes
        run_ngspice model steps.sp
        set peak_errors [dict create]
        set settle_ratios [dict create]
        foreach setting $settings {
            foreach edge {up down} {
                lassign [step_case $root $folder $params [dict get $result vm $setting] $setting $edge] pixel model
                set tag ${setting}_$edge
                foreach {key unit scale} {peak v 1.0 excursion v 1.0 settle_out us 1e6 settle_v1 us 1e6} {
                    emit step_${key}_pixel_${tag}_$unit [expr {$scale * [dict get $pixel $key]}]
                    emit step_${key}_model_${tag}_$unit [expr {$scale * [dict get $model $key]}]
                }
                dict set peak_errors $tag [model::peak_error [dict get $model excursion] [dict get $pixel excursion]]
                dict set settle_ratios $tag [measure::tau_ratio [dict get $model settle_out] [dict get $pixel settle_out]]
                emit step_peak_error_${tag}_pct [dict get $peak_errors $tag]
                emit step_settle_ratio_$tag [dict get $settle_ratios $tag]
                emit step_settle_v1_ratio_$tag \
                    [measure::tau_ratio [dict get $model settle_v1] [dict get $pixel settle_v1]]
            }
        }
        lassign [measure::worst $peak_errors max] where worst
        puts "worst step peak error at $where"
        emit step_peak_error_pct $worst
        lassign [measure::worst $settle_ratios max] where worst
        puts "worst step settle ratio at $where"
        emit step_settle_ratio $worst
    } else {
        puts "decade steps: compared at tt only, not run at $corner"
    }
    cd $root
} message]} {
    puts stderr $message
    exit 1
}
