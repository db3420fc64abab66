# Long runs of the real-number model outside CI: the drifting bar at one VM
# setting, or the high-pass corner against VM at one background
#   tclsh scripts/model_scene.tcl scene SETTING PARAM_FOLDER RUN_FOLDER
#   tclsh scripts/model_scene.tcl corner BACKGROUND PARAM_FOLDER RUN_FOLDER
#   tclsh scripts/model_scene.tcl rows all PARAM_FOLDER RUN_FOLDER

source [file join [file dirname [file normalize [info script]]] post_common.tcl]
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] model_run.tcl]

if {[catch {
    if {[llength $argv] != 4} {
        error "usage: model_scene.tcl scene|corner SETTING|BACKGROUND PARAM_FOLDER RUN_FOLDER"
    }
    lassign $argv mode which params_folder folder
    set root [pwd]
    set params [model::read_params [file join $params_folder ardlam_params.svh]]
    set vm_path [file join $params_folder adapt_vm.txt]
    set settings [read_meta $vm_path]
    file mkdir $folder
    file copy -force [file join $params_folder ardlam_params.svh] $folder
    set folder [file normalize $folder]
    cd $folder

    switch -- $mode {
        scene {
            set vm [meta_value $settings $vm_path $which]
            model::icarus $root $folder ardlam_scene_tb {ardlam_pixel.sv ardlam_scene_tb.sv} \
                [list VM $vm] scene_$which
            file rename -force model_scene.txt scene.txt
        }
        corner {
            set currents {100p 1e-10 1n 1e-9 10n 1e-8}
            if {![dict exists $currents $which]} {
                error "model_scene: no background $which (100p, 1n or 10n)"
            }
            set rows [list "vm fhp"]
            # from the fast to the slow setting, where the law was characterised
            set low [meta_value $settings $vm_path fast]
            set high [meta_value $settings $vm_path slow]
            foreach k {0 1 2 3 4 5 6 7} {
                set vm [expr {$low * ($high / $low) ** ($k / 7.0)}]
                set fhp [model::highpass_corner $root $folder $params $vm [dict get $currents $which] 0.01 corner 10]
                lappend rows "$vm $fhp"
            }
            write_file corner.txt [join $rows \n]\n
        }
        rows {
            # the transistor benches' stimuli on the model, at every setting
            set currents {100p 1e-10 1n 1e-9 10n 1e-8}
            set lines {}
            foreach setting {slow mid fast} {
                set vm [meta_value $settings $vm_path $setting]
                foreach {background current} $currents {
                    foreach {edge contrast} {up 0.15 down -0.1304347826} {
                        model::icarus $root $folder ardlam_scene_tb {ardlam_pixel.sv ardlam_scene_tb.sv} \
                            [list PERIOD 2e-7 IBG $current CONTRAST $contrast VM $vm T_FIRST 1e-3 T_EDGE 1e-5 \
                                T_BAR 1.0 T_REPEAT 2.0 T_END 6e-3 STRIDE 5] step
                        set table [measure::read_table model_scene.txt]
                        set outs [measure::column $table out]
                        set before [lindex $outs [expr {round(1e-3 / 1e-6) - 1}]]
                        set extreme [expr {$contrast > 0 ? [tcl::mathfunc::max {*}$outs] : [tcl::mathfunc::min {*}$outs]}]
                        lappend lines "step_${edge}_${background}_${setting}_mv = [format %.4g [expr {1e3 * abs($extreme - $before)}]]"
                    }
                    set fhp [model::highpass_corner $root $folder $params $vm $current 0.01 rows 20]
                    set table [measure::read_table model_rows.txt]
                    set gain [measure::midband_gain [measure::column $table frequency] [measure::column $table mag_db]]
                    lappend lines "fhp_${background}_${setting}_hz = [format %.4g $fhp]"
                    lappend lines "midband_gain_${background}_${setting} = [format %.4g $gain]"
                }
            }
            write_file rows.txt [join $lines \n]\n
            puts [join $lines \n]
        }
        default {
            error "model_scene: no mode $mode (scene, corner or rows)"
        }
    }
    cd $root
} message]} {
    puts stderr $message
    exit 1
}
