# Shared setup for bench post scripts

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc signoff_dir {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "post: SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR $env(SIGNOFF_DIR) is not a folder"
    }
    return $env(SIGNOFF_DIR)
}

proc emit {name value} {
    if {![measure::IsNumber $value]} {
        error "post: figure $name has no finite value ('$value')"
    }
    puts "$name = [format %.6g $value]"
}

# Lines of "name value" written by a deck
proc read_meta {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "post: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set meta [dict create]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![measure::IsNumber [lindex $fields 1]]} {
            error "post: $path line $lineNumber: expected a name and a number, got '[string trim $line]'"
        }
        dict set meta {*}$fields
    }
    return $meta
}

proc meta_value {meta path name} {
    if {![dict exists $meta $name]} {
        error "post: $path has no value for $name"
    }
    return [dict get $meta $name]
}
