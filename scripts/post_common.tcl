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

# Command benches

proc need_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "bench: $name is not set"
    }
    if {![file isfile $env($name)]} {
        error "bench: $name names no file ($env($name))"
    }
    return $env($name)
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the kit's compact models, one thread a run
proc write_spiceinit {folder} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi '[file join $osdi $model.osdi]'\n"
    }
    write_file [file join $folder .spiceinit] $init
}

# one deck in the current folder; its log is DECK.log
proc run_ngspice {bench deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "$bench: ngspice failed on $deck ($message), see [file join [pwd] $log]"
    }
    set text [read_file $log]
    if {[regexp -line -nocase {^(error|.*fatal).*$} $text line]} {
        error "$bench: ngspice reported '$line' on $deck, see [file join [pwd] $log]"
    }
}
