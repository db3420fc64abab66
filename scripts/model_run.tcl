# Runs of the real-number model in Icarus

namespace eval model {}

proc model::write_params {folder params} {
    set lines {}
    foreach {name value} $params {
        lappend lines "    , .$name\([format %.9g $value]\)"
    }
    set channel [open [file join $folder ardlam_params.svh] w]
    puts $channel [join $lines \n]
    close $channel
}

# parameters back from an ardlam_params.svh
proc model::read_params {path} {
    if {![file isfile $path]} {
        error "model: cannot read parameters $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*,\s*\.(\w+)\(([^)]+)\)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "model: $path: cannot read '$line'"
        }
        dict set params $name $value
    }
    if {[dict size $params] == 0} {
        error "model: $path holds no parameters"
    }
    return $params
}

# time constant of the high-pass corner from the law's slope at VPL
proc model::hp_time_constant {params vm vpl} {
    dict with params {
        set shift [expr {$vm - $VM_REF}]
        set slope [expr {$G_REF * exp(($K_VPL + $K_VPL_VM * $shift) * ($vpl - $VPL_1N) + $K_VM * $shift
            + $K_VM2 * $shift ** 2)}]
        return [expr {($C1 + $BETA * $CT) / ($slope * (1.0 + $BETA))}]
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
# whole periods of a small sinusoid, and its -3 dB corner. The start-up
# transient decays with tau and is smaller by f_corner / f above the corner.
proc model::highpass_corner {root folder params vm ibg depth tag per_decade} {
    set vpl [expr {[dict get $params VPL_1N] + [dict get $params S_DEC] * log10($ibg / 1e-9)}]
    set tau [hp_time_constant $params $vm $vpl]
    set f_corner [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]
    set top [expr {max(1e5, 30.0 * $f_corner)}]

    set rows [list "frequency mag_db"]
    set first [expr {int(ceil($per_decade * log10($f_corner / 30.0)))}]
    set last [expr {int(floor($per_decade * log10($top)))}]
    for {set k $first} {$k <= $last} {incr k} {
        set freq [expr {10.0 ** (double($k) / $per_decade)}]
        set period [expr {1.0 / $freq}]
        set stride [expr {max(1, int(ceil($period / 64.0 / ($tau / 200.0))))}]
        set dt [expr {$period / 64.0 / $stride}]
        set settle [expr {int(ceil(($tau * max(3.0, log(1e4 * min(1.0, $f_corner / $freq))) + $period) / $dt))}]
        model::icarus $root $folder ardlam_pixel_tb {ardlam_pixel.sv ardlam_pixel_tb.sv} \
            [list DT $dt FREQ $freq IBG $ibg DEPTH $depth VM $vm SETTLE $settle \
                RECORD [expr {2 * 64 * $stride}] STRIDE $stride] $tag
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
