# Tests of the tile's LU.b and wide-metal space measurement on small drawn cases

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set rule_cases [file join $here cases rules]
set rule_script [file join [file dirname $here] scripts tile_rules.drc]
source [file join $here helpers.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ardlam_rules_[pid]]
file mkdir $scratch

# GDS of the cases

set case_layers {
    Activ {1 0} Cont {6 0} pSD {14 0} NWell {31 0}
    Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0} Metal5 {67 0}
    TopMetal1 {126 0} TopMetal2 {134 0}
}

set gds_records {
    HEADER 0x0002 BGNLIB 0x0102 LIBNAME 0x0206 UNITS 0x0305 ENDLIB 0x0400
    BGNSTR 0x0502 STRNAME 0x0606 ENDSTR 0x0700 BOUNDARY 0x0800
    LAYER 0x0D02 DATATYPE 0x0E02 XY 0x1003 ENDEL 0x1100
}

proc gds_record {name {data ""}} {
    set header [binary format SS [expr {4 + [string length $data]}] [dict get $::gds_records $name]]
    return $header$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Each case line is a layer name and two corners in um
proc read_case {name} {
    set rectangles {}
    set channel [open [file join $::rule_cases $name]]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != 5 || ![dict exists $::case_layers [lindex $line 0]]} {
            close $channel
            error "$name line $number: expected a layer name and four numbers"
        }
        lappend rectangles $line
    }
    close $channel
    return $rectangles
}

proc write_gds {path cell cases} {
    set dates [binary format S12 [lrepeat 12 0]]
    set data [gds_record HEADER [binary format S 600]]
    append data [gds_record BGNLIB $dates] [gds_record LIBNAME [gds_string cases]]
    # 1 nm database unit in um, as KLayout writes it
    append data [gds_record UNITS [binary format H* 3E4189374BC6A7F03944B82FA09B5A54]]
    append data [gds_record BGNSTR $dates] [gds_record STRNAME [gds_string $cell]]
    foreach case $cases {
        foreach rectangle [read_case $case] {
            lassign $rectangle layer_name x1 y1 x2 y2
            lassign [dict get $::case_layers $layer_name] layer datatype
            set points {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
            }
            append data [gds_record BOUNDARY] [gds_record LAYER [binary format S $layer]] \
                [gds_record DATATYPE [binary format S $datatype]] \
                [gds_record XY [binary format I* $points]] [gds_record ENDEL]
        }
    }
    append data [gds_record ENDSTR] [gds_record ENDLIB]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Running the script

proc run_rules {gds} {
    set code [catch {exec klayout -b -r $::rule_script -rd gds=$gds -rd top=ardlam_tile 2>@1} output]
    return [list $code $output]
}

proc case_figures {args} {
    set gds [file join $::scratch case.gds]
    write_gds $gds ardlam_tile $args
    lassign [run_rules $gds] code output
    if {$code} {
        error "tile_rules failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# A failed run must print no figure at all
proc failure {gds} {
    lassign [run_rules $gds] code output
    list $code [regexp -line {^\w+ = } $output]
}

# LU.b

test lub-corner {far corner of the N+ sets the distance} -body {
    set figures [case_figures tie.txt lub_corner.txt]
    set distance [expr {hypot(10.0, 3.0)}]
    list [near [dict get $figures lub_max_um] $distance 0.003] \
        [near [dict get $figures lub_margin_um] [expr {20.0 - $distance}] 0.003] \
        [dict get $figures lub_rule_um]
} -result {ok ok 20}

test lub-edge {far edge of the N+ sets the distance} -body {
    set figures [case_figures tie.txt lub_edge.txt]
    list [near [dict get $figures lub_max_um] 12.0 0.003] [near [dict get $figures lub_margin_um] 8.0 0.003]
} -result {ok ok}

test lub-near-far {worst of two N+ areas, near one first} -body {
    set figures [case_figures tie.txt lub_near_far.txt]
    set distance [expr {hypot(20.0, 2.0)}]
    list [near [dict get $figures lub_max_um] $distance 0.003] \
        [near [dict get $figures lub_margin_um] [expr {20.0 - $distance}] 0.003]
} -result {ok ok}

test lub-far-near {worst of two N+ areas, far one first} -body {
    set figures [case_figures tie.txt lub_far_near.txt]
    set distance [expr {hypot(20.0, 2.0)}]
    list [near [dict get $figures lub_max_um] $distance 0.003] \
        [near [dict get $figures lub_margin_um] [expr {20.0 - $distance}] 0.003]
} -result {ok ok}

test lub-wells {N+ and p+ inside an n-well are left out} -body {
    set figures [case_figures tie.txt nplus.txt p_in_well.txt nplus_in_well.txt]
    near [dict get $figures lub_max_um] 6.0 0.003
} -result ok

test lub-uncontacted {p+ without a contact is no tie} -body {
    set figures [case_figures tie.txt nplus.txt uncontacted.txt]
    near [dict get $figures lub_max_um] 6.0 0.003
} -result ok

test lub-no-tie {tile without a contacted substrate tie fails} -body {
    set gds [file join $scratch no_tie.gds]
    write_gds $gds ardlam_tile {nplus.txt uncontacted.txt p_in_well.txt}
    failure $gds
} -result {1 0}

test lub-no-nplus {tile without N+ outside a well fails} -body {
    set gds [file join $scratch no_nplus.gds]
    write_gds $gds ardlam_tile {tie.txt nplus_in_well.txt}
    failure $gds
} -result {1 0}

# Wide-metal space

test space-run {only a run above 1 um counts beside wide Metal1} -body {
    set figures [case_figures tie.txt nplus.txt metal1_run.txt]
    dict with figures {
        list $wide_metal1_count [near $space_metal1_um 0.30 0.0015] $space_metal1_rule_um \
            [near $space_metal1_margin_um 0.08 0.0015]
    }
} -result {1 ok 0.22 ok}

test space-run-mid {a run of 1.5 um counts, so a run threshold of 2 um would fail} -body {
    set figures [case_figures tie.txt nplus.txt metal1_run_mid.txt]
    dict with figures {
        list $wide_metal1_count [near $space_metal1_um 0.30 0.0015] [near $space_metal1_margin_um 0.08 0.0015]
    }
} -result {1 ok ok}

test space-run-mid-metal2 {the 0.24 um tier counts a run of 1.5 um as well} -body {
    set figures [case_figures tie.txt nplus.txt metal2_run_mid.txt]
    dict with figures {
        list $wide_metal2_count [near $space_metal2_um 0.30 0.0015] [near $space_metal2_margin_um 0.06 0.0015]
    }
} -result {1 ok ok}

test space-short {runs of 0.8 um and exactly 1 um give no space} -body {
    set figures [case_figures tie.txt nplus.txt metal1_short.txt]
    dict with figures {
        list $wide_metal1_count $space_metal1_um $space_metal1_margin_um
    }
} -result {1 none none}

test space-far-near {least of two spaces, larger one first} -body {
    set figures [case_figures tie.txt nplus.txt metal2_far_near.txt]
    dict with figures {
        list [near $space_metal2_um 0.30 0.0015] $space_metal2_rule_um [near $space_metal2_margin_um 0.06 0.0015]
    }
} -result {ok 0.24 ok}

test space-wide-pair {two wide plates facing each other} -body {
    set figures [case_figures tie.txt nplus.txt metal5_plates.txt]
    dict with figures {
        list $wide_metal5_count [near $space_metal5_um 0.70 0.0015] $space_metal5_rule_um \
            [near $space_metal5_margin_um 0.46 0.0015]
    }
} -result {2 ok 0.24 ok}

test space-near-far {least of two spaces, smaller one first} -body {
    set figures [case_figures tie.txt nplus.txt metal2_near_far.txt]
    dict with figures {
        list [near $space_metal2_um 0.30 0.0015] $space_metal2_rule_um [near $space_metal2_margin_um 0.06 0.0015]
    }
} -result {ok 0.24 ok}

test space-narrow {lines exactly at the width are not wide} -body {
    set figures [case_figures tie.txt nplus.txt metal3_narrow.txt]
    dict with figures {
        list $wide_metal3_count $space_metal3_um $space_metal3_margin_um
    }
} -result {0 none none}

test space-tiers {the 10 um tier's smaller margin wins on Metal4} -body {
    set figures [case_figures tie.txt nplus.txt metal4_tiers.txt]
    dict with figures {
        list $wide_metal4_count [near $space_metal4_um 0.70 0.0015] $space_metal4_rule_um \
            [near $space_metal4_margin_um 0.10 0.0015]
    }
} -result {1 ok 0.6 ok}

test space-topmetal {TopMetal2 over a 50 um run, TopMetal1 not measured} -body {
    set figures [case_figures tie.txt nplus.txt topmetal2.txt]
    dict with figures {
        list $wide_topmetal2_count [near $space_topmetal2_um 5.5 0.0015] $space_topmetal2_rule_um \
            [near $space_topmetal2_margin_um 0.5 0.0015] [lsearch -all -inline [dict keys $figures] *topmetal1*]
    }
} -result {1 ok 5 ok {}}

test space-none {layers without a wide line print none} -body {
    set figures [case_figures tie.txt nplus.txt]
    set printed {}
    foreach metal {metal1 metal2 metal3 metal4 metal5 topmetal2} {
        lappend printed [dict get $figures wide_${metal}_count] [dict get $figures space_${metal}_um] \
            [dict get $figures space_${metal}_margin_um]
    }
    lsort -unique $printed
} -result {0 none}

test figures-names {every figure is printed once, in order} -body {
    set figures [case_figures tie.txt nplus.txt]
    set names {lub_max_um lub_rule_um lub_margin_um}
    foreach metal {metal1 metal2 metal3 metal4 metal5 topmetal2} {
        lappend names wide_${metal}_count space_${metal}_um space_${metal}_rule_um space_${metal}_margin_um
    }
    expr {[dict keys $figures] eq $names}
} -result 1

# Broken input

test input-missing {missing GDS fails} -body {
    failure [file join $scratch absent.gds]
} -result {1 0}

test input-truncated {GDS cut short fails} -body {
    set gds [file join $scratch truncated.gds]
    write_gds $gds ardlam_tile {tie.txt nplus.txt}
    set size [file size $gds]
    set channel [open $gds r+]
    chan truncate $channel [expr {$size / 2}]
    close $channel
    failure $gds
} -result {1 0}

test input-garbled {GDS with text over its records fails} -body {
    set gds [file join $scratch garbled.gds]
    write_gds $gds ardlam_tile {tie.txt nplus.txt}
    set channel [open $gds r+]
    fconfigure $channel -translation binary
    seek $channel 100
    puts -nonewline $channel "this is no GDS record"
    close $channel
    failure $gds
} -result {1 0}

test input-not-gds {text file fails} -body {
    failure [file join $rule_cases tie.txt]
} -result {1 0}

test input-top-cell {GDS without the top cell fails} -body {
    set gds [file join $scratch other.gds]
    write_gds $gds other_cell {tie.txt nplus.txt}
    failure $gds
} -result {1 0}

file delete -force $scratch
cleanupTests
