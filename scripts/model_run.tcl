# Runs of the real-number model in Icarus

namespace eval model {}

# The parameters as a named override list, ready to go between #( and )
proc model::write_params {folder params {title {}}} {
    set lines {}
    if {$title ne ""} {
        lappend lines "// $title"
    }
    set names [dict keys $params]
    foreach name $names {
        set comma [expr {$name eq [lindex $names end] ? "" : ","}]
        lappend lines "    .$name\([format %.9g [dict get $params $name]]\)$comma"
    }
    set channel [open [file join $folder ardlam_params.svh] w]
    puts $channel [join $lines \n]
    close $channel
}

# a whole file, or an error that names what it should have held
proc model::read_text {path what} {
    if {![file isfile $path]} {
        error "model: cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# parameters back from an ardlam_params.svh
proc model::read_params {path} {
    set text [read_text $path parameters]
    set params [dict create]
    set lines [split [string trimright $text] \n]
    set last [expr {[llength $lines] - 1}]
    foreach line $lines index [lsearch -all $lines *] {
        if {[regexp {^\s*//} $line]} {
            continue
        }
        set pattern [expr {$index == $last ? {^\s*\.(\w+)\(([^)]+)\)\s*$} : {^\s*\.(\w+)\(([^)]+)\),\s*$}}]
        if {![regexp $pattern $line -> name value] || ![string is double -strict $value]} {
            error "model: $path: cannot read '$line'"
        }
        dict set params $name $value
    }
    if {[dict size $params] == 0} {
        error "model: $path holds no parameters"
    }
    return $params
}

# the module's own defaults, as model/ardlam_pixel.sv declares them
proc model::read_defaults {path} {
    set text [read_text $path "the model source"]
    set defaults [dict create]
    foreach {- name value} [regexp -all -inline {parameter real (\w+) = ([-+0-9.eE]+)} $text] {
        dict set defaults $name $value
    }
    if {[dict size $defaults] == 0} {
        error "model: $path declares no real parameters"
    }
    return $defaults
}

# Time constant of the high-pass corner from Q1's conductance at VPL. The
# front end's loop weight beta, (S5 / U5) over the amplifier's gain, takes
# the fraction beta CT into the divider's C1.
proc model::hp_time_constant {params vm vpl} {
    dict with params {
        set shift [expr {$vm - $VM_REF}]
        set slope [expr {$G_REF * exp(($K_VPL + $K_VPL_VM * $shift) * ($vpl - $VPL_1N) + $K_VM * $shift
            + $K_VM2 * $shift ** 2)}]
        set x2 [model::ekv_level [expr {$I_AMP / $I_S2}]]
        set gain [expr {[model::ekv_slope $x2] / [model::ekv $x2] / $U2 / (1.0 / $VE2 + 1.0 / $VE6)}]
        set beta [expr {$S5 / $U5 / $gain}]
        return [expr {($C1 + $beta * $CT) / ($slope * (1.0 + $beta))}]
    }
}

# One testbench run in the current folder; top is the testbench module. The
# parameters come from folder's ardlam_params.svh unless defaults is set.
proc model::icarus {root folder top sources overrides tag {defaults 0}} {
    set flags {}
    foreach {name value} $overrides {
        lappend flags -P$top.$name=$value
    }
    set paths {}
    foreach source $sources {
        lappend paths [file join $root model $source]
    }
    set include [expr {$defaults ? {} : [list -DARDLAM_PARAMS -I $folder]}]
    if {[catch {exec iverilog -g2012 {*}$include -o model_$tag.vvp {*}$flags {*}$paths 2>@1} message]} {
        error "model: iverilog failed ($message)"
    }
    if {[catch {exec vvp -n model_$tag.vvp > model_$tag.log 2>@1} message]} {
        error "model: vvp failed ($message), see [file join [pwd] model_$tag.log]"
    }
    set channel [open model_$tag.log r]
    set log [read $channel]
    close $channel
    if {[regexp -line -nocase {^(error|.*fatal).*$} $log line]} {
        error "model: the model reported '$line'"
    }
}

# Transimpedance against frequency at one background and VM, by lock-in on
# whole periods of a small sinusoid, and its -3 dB corner. The clock runs at
# a 64th of the period. The start-up transient decays with tau, and above the
# corner it leaks into the lock-in by (f_corner / f)^2 only, so it is given
# until it is 1e-4 of the signal, and the receptor's own start another 50 us
# and four periods. With defaults set the model runs on its own defaults, and
# params must be those.
proc model::highpass_corner {root folder params vm ibg depth tag per_decade {defaults 0}} {
    set vpl [expr {[dict get $params VPL_1N] + [dict get $params S5] * log($ibg / 1e-9)}]
    set tau [hp_time_constant $params $vm $vpl]
    set f_corner [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]
    set top [expr {max(1e5, 30.0 * $f_corner)}]

    set rows [list "frequency mag_db"]
    set first [expr {int(ceil($per_decade * log10($f_corner / 30.0)))}]
    set last [expr {int(floor($per_decade * log10($top)))}]
    for {set k $first} {$k <= $last} {incr k} {
        set freq [expr {10.0 ** (double($k) / $per_decade)}]
        set period [expr {1.0 / $freq / 64.0}]
        set leak [expr {min(1.0, ($f_corner / $freq) ** 2)}]
        set wait [expr {$tau * max(0.0, log(1e4 * $leak)) + 50e-6 + 4.0 / $freq}]
        set settle [expr {int(ceil($wait / $period))}]
        model::icarus $root $folder ardlam_pixel_tb {ardlam_pixel.sv ardlam_pixel_tb.sv} \
            [list PERIOD $period FREQ $freq IBG $ibg DEPTH $depth VM $vm SETTLE $settle RECORD 128] $tag $defaults
        set table [measure::read_table model_ac.txt]
        set amplitude [lockin [measure::column $table time] [measure::column $table out] $freq]
        lappend rows "$freq [expr {20.0 * log10($amplitude / ($ibg * $depth))}]"
    }
    set channel [open model_$tag.txt w]
    puts $channel [join $rows \n]
    close $channel
    set table [measure::read_table model_$tag.txt]
    return [dict get [measure::highpass [measure::column $table frequency] [measure::column $table mag_db]] fhp_hz]
}
