# The kit's antenna deck on one drawn block: violations by rule, non-zero exit on any

namespace eval antenna {}

# Violations by rule in a KLayout report database. The deck lists every rule
# it ran as a category, so a report without Ant.a and Ant.b_Metal1 did not
# come from a whole run.
proc antenna::count {text} {
    if {![regexp {<report-database>} $text]} {
        error "antenna: not a KLayout report database"
    }
    if {![regexp {<categories>(.*)</categories>} $text -> listed]} {
        error "antenna: the report lists no rules"
    }
    set rules [regexp -all -inline {<name>([^<]+)</name>} $listed]
    set counts [dict create]
    foreach {whole rule} $rules {
        dict set counts $rule 0
    }
    foreach rule {Ant.a Ant.b_Metal1} {
        if {![dict exists $counts $rule]} {
            error "antenna: the report has no rule $rule, so the deck did not run whole"
        }
    }

    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "antenna: the report has no item list"
    }
    if {[info exists items]} {
        foreach item [regexp -all -inline {<item>.*?</item>} $items] {
            if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
                error "antenna: an item names no rule"
            }
            if {![dict exists $counts $rule]} {
                error "antenna: an item names the unlisted rule $rule"
            }
            dict incr counts $rule
        }
    }
    return $counts
}

proc antenna::run {python deck gds cell folder} {
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder antenna.log]
    set code [catch {exec $python $deck --path=$gds --topcell=$cell --antenna_only --mp=1 \
        --run_dir=$folder > $log 2>@1}]
    set reports [glob -nocomplain -directory $folder *antenna*.lyrdb]
    if {[llength $reports] != 1} {
        error "antenna: $cell: the deck wrote [llength $reports] reports (exit $code), see $log"
    }
    set channel [open [lindex $reports 0] r]
    set counts [count [read $channel]]
    close $channel

    set total 0
    dict for {rule number} $counts {
        incr total $number
    }
    # the deck exits non-zero on violations, so a failed exit with none counted is a broken run
    if {$code && $total == 0} {
        error "antenna: $cell: the deck failed without a violation, see $log"
    }
    return [list $total $counts]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh scripts/antenna.tcl PYTHON DECK GDS CELL FOLDER"
        exit 2
    }
    if {[catch {
        lassign [antenna::run {*}$argv] total counts
        set cell [lindex $argv 3]
        dict for {rule number} $counts {
            if {$number > 0} {
                puts "$cell: $rule $number"
            }
        }
        puts "$cell: $total antenna violations"
    } message]} {
        puts stderr $message
        exit 1
    }
    exit [expr {$total > 0}]
}
