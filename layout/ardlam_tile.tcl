# ardlam_tile: four mirrored ardlam pixels, every device from the kit's generators

# device sizes in um, w over all fingers
#          name   generator     w     l     fingers
set devices {
    q6     sg13_lv_pmos  1     2     1
    q2     sg13_lv_nmos  4     12    1
    q5     sg13_hv_nmos  2.25  3     1
    q1     sg13_lv_pmos  0.15  0.2   1
    q4     sg13_lv_nmos  0.15  16    1
    q3     sg13_lv_nmos  0.5   8     1
    buf1   sg13_lv_nmos  1     0.5   1
    buf2   sg13_lv_nmos  1     4     1
    bias1  sg13_lv_nmos  1     4     1
}
set r1_w 0.5
set r1_l 4

# divider units
set unit_w 7
set unit_l 7
set c1_units 2
set cd_units 23

# coupling capacitor from VB to V1
set cc_w 8
set cc_l 8

set root [file normalize [file join [file dirname [info script]] ..]]
set gds_out $root/build/layout/ardlam_tile.gds

# drawing helpers, in um on the 5 nm grid
proc snap {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# via from metal n to metal n+1, on pads of at least the minimum metal area
proc via {n x y {half 0.2}} {
    if {$n == 5} {
        square m5 $x $y 0.31
        square m6 $x $y 0.63
        square via5 $x $y 0.31
        return
    }
    square m$n $x $y $half
    square m[expr {$n + 1}] $x $y $half
    square via$n $x $y 0.1
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Magic writes rppd without EXTBlock (111/0), and reads such a resistor back
# as plain poly. We write the layer into a small GDS cell of our own and
# read it in read-only mode, so that it is copied into the output as it is.
proc gds_record {type {data ""}} {
    return [binary format SH4 [expr {[string length $data] + 4}] $type]$data
}
proc extblock_cell {file name x1 y1 x2 y2} {
    set date [binary format S12 {2000 1 1 0 0 0 2000 1 1 0 0 0}]
    set xy {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    if {[string length $name] % 2} { append name \0 }
    set gds [gds_record 0002 [binary format S 600]]
    append gds [gds_record 0102 $date] [gds_record 0206 $name]
    append gds [gds_record 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    append gds [gds_record 0502 $date] [gds_record 0606 $name]
    append gds [gds_record 0800] [gds_record 0D02 [binary format S 111]] [gds_record 0E02 [binary format S 0]]
    append gds [gds_record 1003 [binary format I10 $xy]] [gds_record 1100]
    append gds [gds_record 0700] [gds_record 0400]
    set out [open $file wb]
    puts -nonewline $out $gds
    close $out
}

# generated cells are made once; their labels are read, then erased, so that
# only the top cell names nets
set made {}
proc generate {type params} {
    global made
    set key [list $type {*}$params]
    if {![dict exists $made $key]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$params]
        load $cell
        select top cell
        set bb [box values]
        set labels {}
        set names {R1 R2}
        if {$type ne "rppd"} {
            set names {D S G}
            for {set k 0} {$k < [dict get $params nf]} {incr k} { lappend names D$k S$k }
        }
        foreach name $names {
            box values 0 0 0 0
            findlabel $name
            set at [box values]
            if {$at ne {0 0 0 0}} { dict set labels $name [lrange $at 0 1] }
        }
        select top cell
        erase labels
        dict set made $key [list $cell $bb $labels]
    }
    dict get $made $key
}

# place a device by its origin; "h" mirrors it left to right
proc place {name x y {orient 0}} {
    global pin
    lassign [generate {*}$::opt($name)] cell bb labels
    set sx [expr {$orient eq "h" ? -1 : 1}]
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
    dict for {label at} $labels {
        set pin($name.$label) [list [expr {$x + $sx * [lindex $at 0]}] [expr {$y + [lindex $at 1]}]]
    }
}

# pins in the pixel, and extents and pins relative to a device's origin
proc px {p} { lindex $::pin($p) 0 }
proc py {p} { lindex $::pin($p) 1 }
proc rel {p i} {
    lassign [split $p .] name label
    lindex [dict get [lindex [generate {*}$::opt($name)] 2] $label] $i
}
proc rx {p} { rel $p 0 }
proc ry {p} { rel $p 1 }
proc sz {name side} { lindex [generate {*}$::opt($name)] 1 [lsearch {left bottom right top} $side] }

if {[catch {

if {[tech name] ne "ihp-sg13g2"} { error "Magic has loaded [tech name], not ihp-sg13g2" }
foreach {name type w l fingers} $devices { set dev($name) [list $type $w $l $fingers] }

# Generator options: one gate contact, on the side that faces its route.
# Q1's poly contact moves out and the long gates' contacts are shortened,
# or their metal comes too close to the source and drain metal (M1.b, M2.b).
proc opts {name extra} {
    lassign $::dev($name) type w l fingers
    set w [expr {$fingers > 1 ? $w / double($fingers) : $w}]
    list $type [concat [list w $w l $l nf $fingers] $extra]
}
set opt(q6)    [opts q6 {topc 0 botc 1}]
set opt(q1)    [opts q1 {topc 0 botc 1 gate_to_polycont 0.4}]
set opt(q2)    [opts q2 {topc 1 botc 0 polycov 90 viagate 90}]
set opt(q5)    [opts q5 {topc 1 botc 0}]
set opt(q3)    [opts q3 {topc 1 botc 0 polycov 70 viagate 70 viasrc 0 viadrn 0}]
set opt(q4)    [opts q4 {topc 1 botc 0 polycov 70 viagate 70}]
set opt(buf1)  [opts buf1 {topc 0 botc 1}]
set opt(buf2)  [opts buf2 {topc 1 botc 0}]
set opt(bias1) [opts bias1 {topc 1 botc 0}]
set opt(r1)    [list rppd [list w $r1_w l $r1_l bar 0]]
foreach name [array names opt] { generate {*}$opt($name) }

# Capacitor array. The plates are at least 0.7 um apart, so that a Via4 or a
# Metal5 wire fits between them and stays 0.81 um from the MIMs (Magic's MIM.i).
set plate_w [expr {$unit_w + 1.2}]
set plate_l [expr {$unit_l + 1.2}]
set pitch_x [expr {$plate_w + 0.7}]
set pitch_y [expr {$plate_l + 0.7}]

# the squarest array with an odd number of columns and an even number of
# dummies, which fill the top row from its corners
set units [expr {$c1_units + $cd_units}]
set best {}
for {set c 1} {$c <= $units} {incr c 2} {
    set r [expr {int(ceil(double($units) / $c))}]
    set d [expr {$c * $r - $units}]
    if {$d % 2 || $d > $c - 1} continue
    set skew [expr {max($c * $pitch_x, $r * $pitch_y) / min($c * $pitch_x, $r * $pitch_y)}]
    if {$best eq {} || $skew < [lindex $best 0] - 1e-9} { set best [list $skew $c $r $d] }
}
if {$best eq {}} { error "no array holds $units units" }
lassign $best skew cols rows dummies
set hw [expr {$plate_w / 2.0}]
set hl [expr {$plate_l / 2.0}]
proc ux {i} { expr {($i + 0.5) * $::pitch_x} }
proc uy {j} { expr {($j + 0.5) * $::pitch_y} }

# CC takes a band above the array, its plate 0.7 um from the units' plates
# and the mirrored pixel's. The band also holds VPL's TopVia1, 1.12 um above
# the top MIM edge for its Metal5 island.
set cc_plate_w [expr {$cc_w + 1.2}]
set cc_plate_l [expr {$cc_l + 1.2}]
set cc_bottom [expr {$rows * $pitch_y + 0.35}]
set ycc [expr {$cc_bottom + $cc_plate_l / 2.0}]
set via_y [expr {[uy [expr {$rows - 1}]] + $unit_l / 2.0 + 1.12}]
set P [expr {max($cols * $pitch_x, $cc_bottom + $cc_plate_l + 0.35, $via_y + 0.63 + 0.82)}]
set P [expr {ceil($P * 10.0 - 1e-6) / 10.0}]

# The band makes the pixel taller than the array is wide, so the columns
# spread over the width. The wider gaps keep V1's wire well clear of the
# plates beside it (Mn.e).
set pitch_x [expr {floor($P / $cols * 100.0 + 1e-6) / 100.0}]

# unit roles: dummies at the top corners, C1 in point-symmetric pairs down
# the centre column
set ci [expr {($cols - 1) / 2.0}]
set cj [expr {($rows - 1) / 2.0}]
for {set i 0} {$i < $cols} {incr i} { for {set j 0} {$j < $rows} {incr j} { set role($i,$j) cd } }
for {set k 0} {$k < $dummies / 2} {incr k} {
    set role($k,[expr {$rows - 1}]) dummy
    set role([expr {$cols - 1 - $k}],[expr {$rows - 1}]) dummy
}
set c1_col [expr {int($ci)}]
set left $c1_units
if {$left % 2} {
    if {$rows % 2 == 0} { error "an odd C1 count needs an array with a centre unit" }
    set role($c1_col,[expr {int($cj)}]) c1
    incr left -1
}
for {set low [expr {int(ceil($cj)) - 1}]} {$left > 0 && $low >= 0} {incr low -1} {
    set high [expr {$rows - 1 - $low}]
    if {$role($c1_col,$low) ne "cd" || $role($c1_col,$high) ne "cd"} continue
    set role($c1_col,$low) c1
    set role($c1_col,$high) c1
    incr left -2
}
if {$left > 0} { error "C1 does not fit in the centre column" }
set c1_rows {}
for {set j 0} {$j < $rows} {incr j} { if {$role($c1_col,$j) eq "c1"} { lappend c1_rows $j } }

cellname create ardlam_pixel
load ardlam_pixel

# rows of devices, top down
set rail_y [expr {$P - 1.0}]
set y6 [expr {$rail_y - 0.3 - [sz q6 top]}]
set y1 [expr {$rail_y - 0.3 - [sz q1 top]}]
set well_y [expr {min($y6 + [sz q6 bottom], $y1 + [sz q1 bottom]) - 0.2}]
set y5 [expr {$well_y - 1.0 - [sz q5 top]}]
set y3 [expr {$well_y - 1.0 - [sz q3 top]}]
set strip_top [expr {min($y5 + [sz q5 bottom], $y3 + [sz q3 bottom]) - 0.8}]
set strip_y [expr {$strip_top - 0.3}]
set y4 [expr {$strip_top - 0.6 - 0.4 - [sz q4 top]}]
set y2 [expr {$y4 + [sz q4 bottom] - 0.35 - [sz q2 top]}]
set yb [expr {$y2 + [sz q2 bottom] - 0.45 - max([sz buf1 top], [sz buf2 top])}]

# columns: V1 rises along q2's drain
set x2 [expr {0.45 - [sz q2 left]}]
set xv1 [expr {$x2 + [rx q2.S]}]
set x6 [expr {$xv1 - [rx q6.S]}]
set x1 [expr {$x6 + [sz q6 right] + 0.3 - [sz q1 left]}]
# Q5's gate under Q1's source, unless its PD side would reach V1's trunk
set x5 [expr {max($x1 + [rx q1.S] - [rx q5.G], $xv1 + 0.67 - [rx q5.D])}]
set x3 [expr {$x5 + [sz q5 right] + 1.5 - [sz q3 left]}]
set x4 [expr {$x3 + [rx q3.D] - [rx q4.S]}]
set xb1 [expr {$xv1 - [rx buf1.G]}]
set xb2 [expr {$xb1 + [sz buf1 right] + 0.3 - [sz buf2 left]}]
set xr [expr {$xb2 + [sz buf2 right] + 0.3 - [sz r1 left]}]
set yr [expr {$yb + 2.2}]
set xi [expr {$xr + [sz r1 right] + 0.3 + [sz bias1 right]}]
set yi [expr {$yr + [ry r1.R1] - [ry bias1.G]}]

place q6 $x6 $y6
place q1 $x1 $y1
place q5 $x5 $y5
place q3 $x3 $y3
place q4 $x4 $y4
place q2 $x2 $y2
place buf1 $xb1 $yb
place buf2 $xb2 $yb
place r1 $xr $yr
place bias1 $xi $yi h

set extblock [file join [file dirname $gds_out] ardlam_extblock.gds]
file mkdir [file dirname $gds_out]
set half [expr {$r1_w / 2.0 + 0.18}]
extblock_cell $extblock ardlam_extblock -$half [expr {[ry r1.R2] - 0.33}] $half [expr {[ry r1.R1] + 0.33}]
gds readonly true
gds read $extblock
gds readonly false
load ardlam_pixel
box values $xr $yr $xr $yr
getcell ardlam_extblock child 0 0 parent $xr $yr

# wells and ties; the taps stop short of the tile's outer edge (NW.e, pSD)
rect nwell 0 $well_y $P $P
rect nsd 0.3 $rail_y $P $P
rect nsc 0.6 [expr {$rail_y + 0.42}] [expr {$P - 0.3}] [expr {$rail_y + 0.58}]
rect m1 0 $rail_y $P $P
rect psd 0.3 [expr {$strip_y - 0.3}] $P $strip_top
rect psc 0.6 [expr {$strip_y - 0.08}] [expr {$P - 0.3}] [expr {$strip_y + 0.08}]
rect m1 0 [expr {$strip_y - 0.3}] $P $strip_top
set vdd_y [expr {$rail_y + 0.5}]

# the narrow devices' contacts are too small for the metal area rules
foreach p {q1.D q1.S q4.D q4.S} { square m1 [px $p] [py $p] 0.16 }

# VDD
set xvdd [px q4.D]
wire m1 0.3 [px q6.D] [py q6.D] [px q6.D] $vdd_y
wire m2 0.3 [px buf1.D] [py buf1.D] $xvdd [py buf1.D]
wire m3 0.3 $xvdd [py buf1.D] $xvdd $vdd_y
wire m3 0.3 [px q5.S] [py q5.S] [px q5.S] $vdd_y
via 2 $xvdd [py buf1.D]
foreach p {q4.D q5.S} { via 2 [px $p] [py $p] }
foreach x [list $xvdd [px q5.S]] { stack 1 3 $x $vdd_y }

# V1: one trunk from the buffer's gate to the pMOS pair
set yv1b [expr {[py buf1.G] - 0.4}]
wire m2 0.28 $xv1 [py buf1.G] $xv1 $yv1b
wire m3 0.3 $xv1 $yv1b $xv1 [py q6.S]
foreach y [list $yv1b [py q2.S] [py q4.G] [py q6.S]] { via 2 $xv1 $y 0.15 }
wire m2 0.3 $xv1 [py q6.S] $xv1 [py q1.D] [px q1.D] [py q1.D]

# VPL: TopVia1 over the column nearest Q1's drain, up to Q5 and Q1
set cv {}
foreach i [lsort -command {apply {{a b} {
    expr {abs([ux $a] - [px q1.S]) < abs([ux $b] - [px q1.S]) ? -1 : 1}
}}} [lsearch -all [lrepeat $cols x] x]] {
    if {$role($i,[expr {$rows - 1}]) eq "cd"} { set cv $i; break }
}
if {$cv eq {}} { error "no column ends in a Cd unit for VPL's TopVia1" }
set xd [expr {max([ux $cv] - 0.19, min([ux $cv] + 0.19, [px q1.S]))}]
via 5 $xd $via_y
via 4 $xd $via_y
wire m3 0.3 [px q1.S] [py q5.G] [px q1.S] [py q1.S]
wire m4 0.4 $xd $via_y [px q1.S] $via_y
via 3 [px q1.S] $via_y
wire m3 0.3 [px q1.S] $via_y [px q1.S] [py q5.G]
wire m3 0.4 [px q1.S] [py q5.G] [px q5.G] [py q5.G]
via 2 [px q1.S] [py q1.S] 0.15
rect m2 [expr {[px q1.S] - 0.15}] [py q1.S] [expr {[px q1.S] + 0.15}] [expr {[py q1.S] + 0.35}]
via 2 [px q5.G] [py q5.G]

# VB: Q3's left diffusion joins its gate contact, the right one is VM.
# Q3's diffusions carry no Metal2, to keep VB's coupling to VM down.
wire m1 0.26 [px q3.D] [py q3.D] [px q3.D] [py q3.G] [px q3.G] [py q3.G]
set xvb [px q3.D]
set yvb [expr {min($ycc, [py q3.G])}]
set yq1g [expr {[py q1.G] - 0.6}]
wire m2 0.29 [px q1.G] [py q1.G] [px q1.G] $yq1g $xvb $yq1g $xvb $yvb
wire m3 0.3 $xvb $yvb [px q4.S] [py q4.S]
via 2 [px q4.S] [py q4.S]

# VB's stack to CC's top plate
stack 1 6 $xvb $yvb

# VM and VU leave on the pixel's right edge
set yvm [expr {$y3 + [sz q3 bottom] - 0.2}]
set xvm [px q3.S]
wire m1 0.26 $xvm [py q3.S] $xvm $yvm
via 1 $xvm $yvm
wire m2 0.3 $xvm $yvm $P $yvm
rect m3 [expr {$P - 0.3}] 0 $P $P
via 2 [expr {$P - 0.4}] $yvm
stack 2 4 [px q6.G] [py q6.G]
wire m4 0.3 [px q6.G] [py q6.G] $P [py q6.G]
rect m4 [expr {$P - 0.3}] 0 $P $P

# PD
set ypd [expr {[py q5.D] - 0.6}]
set xpd [expr {$xv1 - 2.0}]
stack 2 4 [px q5.D] $ypd
wire m4 0.3 [px q5.D] $ypd $xpd $ypd $xpd [py q2.G]
stack 2 4 $xpd [py q2.G]

# OUT, VBN, IREF
wire m2 0.3 [px buf1.S] $yb [px buf2.D] $yb
stack 2 3 [px buf2.G] [py buf2.G]
wire m3 0.3 [px buf2.G] [py buf2.G] [px r1.R2] [py buf2.G] [px r1.R2] [py r1.R2]
via 2 [px r1.R2] [py r1.R2]
set xiref [expr {[px bias1.G] + 0.8}]
via 2 [px r1.R1] [py r1.R1]
wire m3 0.3 [px r1.R1] [py r1.R1] $xiref [py r1.R1] $xiref [py bias1.G]
via 2 $xiref [py bias1.G]
wire m2 0.3 [px bias1.D] [py bias1.D] [px bias1.D] [py bias1.G] $xiref [py bias1.G]

# VSS on Metal1: sources to the resistor's guard ring, ring and Q2 to the tap strip
set ring_x [expr {$xr + 0.81}]
set ring_top [expr {$yr + 2.99}]
wire m1 0.3 [px buf2.S] [py buf2.S] [expr {$xr - 0.81}] [py buf2.S]
wire m1 0.3 [px bias1.S] [py bias1.S] $ring_x [py bias1.S]
wire m1 0.3 [expr {$xr + 0.7}] $ring_top [expr {$xr + 0.7}] $strip_y
wire m1 0.3 [px q2.D] [py q2.D] [px q2.D] $strip_y

# capacitor units
set unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_l]
load $unit
select top cell
erase labels
load ardlam_pixel
for {set i 0} {$i < $cols} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        box values [ux $i] [uy $j] [ux $i] [uy $j]
        getcell $unit child 0 0 parent [ux $i] [uy $j]
    }
}

# CC: its MIM 1.2 um right of VB's TopVia1, its plate over V1's wire. The
# 1.12 um used at VPL's TopVia1 is too little here, because CC's MIM contact
# comes nearer its edge than a unit's does (Magic's 1.17 um rule).
set xs [expr {[ux $c1_col] - $pitch_x / 2.0}]
set xcc [expr {$xvb + 1.2 + $cc_w / 2.0}]
if {$xcc - $cc_plate_w / 2.0 > $xs - 0.1} { error "CC's plate does not reach V1's wire" }
if {$xcc + $cc_plate_w / 2.0 > $P - 0.35} { error "CC does not fit in the pixel" }
set cc [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_l]
load $cc
select top cell
erase labels
load ardlam_pixel
box values $xcc $ycc $xcc $ycc
getcell $cc child 0 0 parent $xcc $ycc
wire m6 1.64 $xvb $yvb [expr {$xcc - $cc_w / 2.0 + 1.0}] $yvb

# V1 joins the C1 plates and CC's on a Metal5 wire in the gap left of C1's column
set js [lindex $c1_rows 0]
set je [lindex $c1_rows end]
foreach j $c1_rows {
    rect m5 [expr {$xs - 0.1}] [expr {[uy $j] - 0.5}] [expr {[ux $c1_col] - $hw}] [expr {[uy $j] + 0.5}]
}
wire m5 0.2 $xs [uy $js] $xs [expr {$cc_bottom + 0.1}]
set yv1 [expr {max([uy $js], min($cc_bottom, [py q2.S]))}]
via 4 $xs $yv1 0.1
wire m4 0.3 $xs $yv1 $xv1 $yv1
via 3 $xv1 $yv1

# Metal5 tabs join the VSS plates, also across the pixel's edges where the
# band above the array is clear of CC and VB
proc band_clear {x} {
    expr {$x + 1.2 <= $::xvb - 0.31 || $x - 1.2 >= $::xcc + $::cc_plate_w / 2.0}
}
proc vss {i j} {
    if {$i < 0 || $j < 0 || $i >= $::cols || $j >= $::rows} { return 1 }
    expr {$::role($i,$j) ne "c1"}
}
set tabs {}
for {set i 0} {$i < $cols} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {![vss $i $j]} continue
        set crossing [expr {$i + 1 == $c1_col && $j >= $js}]
        if {[vss [expr {$i + 1}] $j] && !$crossing} {
            set x2e [expr {$i + 1 < $cols ? [ux [expr {$i + 1}]] - $hw : $P}]
            rect m5 [expr {[ux $i] + $hw}] [expr {[uy $j] - 0.5}] $x2e [expr {[uy $j] + 0.5}]
            if {$i + 1 < $cols} { lappend tabs [expr {[ux $i] + $pitch_x / 2.0}] [uy $j] }
        }
        set edge [expr {$j == $rows - 1}]
        if {[vss $i [expr {$j + 1}]] && !($edge && ($i == $cv || ![band_clear [ux $i]]))} {
            set y2e [expr {$j + 1 < $rows ? [uy [expr {$j + 1}]] - $hl : $P}]
            rect m5 [expr {[ux $i] - 0.5}] [expr {[uy $j] + $hl}] [expr {[ux $i] + 0.5}] $y2e
            if {$j + 1 < $rows} { lappend tabs [ux $i] [expr {[uy $j] + $pitch_y / 2.0}] }
            if {$edge} { lappend tabs [ux $i] [expr {[uy $j] + $unit_l / 2.0 + 0.91}] }
        }
        if {$i == 0} { rect m5 0 [expr {[uy $j] - 0.5}] [expr {[ux 0] - $hw}] [expr {[uy $j] + 0.5}] }
        if {$j == 0} { rect m5 [expr {[ux $i] - 0.5}] 0 [expr {[ux $i] + 0.5}] [expr {[uy 0] - $hl}] }
    }
}

# The tap strip climbs to the nearest tab, where Via4 is clear of the MIMs,
# at both ends: C1's column can split the plates in two. The left climb
# stays left of the first column, clear of Q4's VDD riser.
foreach xt [list [expr {[ux 0] - 0.8}] [expr {[ux [expr {$cols - 1}]] - 0.8}]] {
    set best {}
    foreach {x y} $tabs {
        set d [expr {abs($x - $xt) + abs($y - $strip_y)}]
        if {$best eq {} || $d < [lindex $best 0]} { set best [list $d $x $y] }
    }
    lassign $best d tab_x tab_y
    stack 1 4 $xt $strip_y
    wire m4 0.4 $xt $strip_y $tab_x $strip_y $tab_x $tab_y
    via 4 $tab_x $tab_y
}

# TopMetal1: VPL runs up every column and along the bottom row; a dummy's
# top plate is tied to its own Metal5 tab instead
set strip 1.64
for {set i 0} {$i < $cols} {incr i} {
    set top [expr {$rows - 1}]
    if {$role($i,$top) eq "dummy"} {
        wire m6 $strip [ux $i] [uy $top] [ux $i] [expr {$via_y - 0.19}]
        via 5 [ux $i] $via_y
        incr top -1
    }
    set end [expr {$i == $cv ? $via_y - 0.19 : [uy $top]}]
    wire m6 $strip [ux $i] [uy 0] [ux $i] $end
}
wire m6 $strip [ux 0] [uy 0] [ux [expr {$cols - 1}]] [uy 0]

# the tile: pixel 0 at the origin, the others mirrored about its top and right edges
cellname create ardlam_tile
load ardlam_tile
set T [expr {2 * $P}]
foreach {k o} {0 0 1 h 2 v 3 180} {
    box values 0 0 0 0
    set x [expr {$k % 2 ? $T : 0}]
    set y [expr {$k >= 2 ? $T : 0}]
    getcell ardlam_pixel $o child 0 0 parent $x $y
    identify xpix$k
}

# Labels on metal in the top cell. Magic allows no "/" in a label, and the
# sign-off names an inner net x1/n as x1_n, so the probed nets of pixel 0
# are labelled that way.
proc place_label {text layer x y k {port 0}} {
    set T [expr {2 * $::P}]
    if {$k % 2} { set x [expr {$T - $x}] }
    if {$k >= 2} { set y [expr {$T - $y}] }
    square $layer $x $y 0.1
    label $text c $layer
    if {$port} {
        select area label
        port make $port
    }
}
set mid [expr {$P / 2.0}]
place_label VDD m1 $mid $vdd_y 0 1
place_label VSS m1 $mid $strip_y 0 2
for {set k 0} {$k < 4} {incr k} {
    place_label PD$k m4 [expr {$xpd + 0.5}] $ypd $k [expr {3 + $k}]
    place_label IREF$k m3 [expr {([px r1.R1] + $xiref) / 2}] [py r1.R1] $k [expr {9 + $k}]
    place_label OUT$k m2 [expr {([px buf1.S] + [px buf2.D]) / 2}] $yb $k [expr {13 + $k}]
}
place_label VU m4 [expr {$P - 0.15}] $mid 0 7
place_label VM m3 [expr {$P - 0.15}] $mid 0 8
place_label xpix0_v1 m3 $xv1 [expr {([py q4.G] + [py q6.S]) / 2}] 0
place_label xpix0_vpl m3 [px q1.S] [expr {([py q1.S] + [py q5.G]) / 2}] 0
place_label xpix0_xadapt_vb m3 $xvb [expr {($yvb + [py q4.S]) / 2}] 0

puts "ardlam_tile: pixel $P um, tile $T um square, $cols x $rows units of which $dummies dummies"

gds write $gds_out

} err]} {
    puts stderr "ardlam_tile: $err"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
