# Writes the tt parameter set into the model's own defaults
# usage: tclsh scripts/model_defaults.tcl PARAMS.svh MODEL.sv

source [file join [file dirname [file normalize [info script]]] model_run.tcl]

proc model::set_defaults {params text} {
    foreach {name value} $params {
        set pattern "(parameter real $name = )\[-+0-9.eE\]+"
        if {[regsub -all $pattern $text "\\1$value" text] != 1} {
            error "model: the source does not declare $name once"
        }
    }
    set declared [regexp -all {parameter real \w+ = } $text]
    if {$declared != [dict size $params]} {
        error "model: the source declares $declared real parameters, the set has [dict size $params]"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/model_defaults.tcl PARAMS.svh MODEL.sv"
        exit 2
    }
    lassign $argv params_path source_path
    if {[catch {
        set text [model::read_text $source_path "the model source"]
        set updated [model::set_defaults [model::read_params $params_path] $text]
        if {$updated ne $text} {
            set channel [open $source_path w]
            puts -nonewline $channel $updated
            close $channel
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
