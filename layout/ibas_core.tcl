# ==============================================================================
# ibas_core.tcl  Drawn DDF shaper core from the kit's generators
# ==============================================================================
# Every device is a generator cell, and most pins drop on m3 to an m2 track
# of their net in one channel along the core. Left to right the core holds the
# stage-1 amplifier, the C1/C2 array, the resistor bank and the Av2
# amplifier. Each amplifier has its n row under the channel and its p row,
# capacitors and resistors over it, so its own nets stay inside its span.

units internal
snap internal
set out build/mag
file mkdir $out build/gds
load ibas_core
set devices {}
set generated {}
set tracks {}
set track_x {}
set drops {}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc grid {x} { return [expr {round($x * 100.0) / 100.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square m1 $x $y 0.32; square via1 $x $y 0.26; square m2 $x $y 0.32 }
proc via2 {x y} { square m2 $x $y 0.4;  square via2 $x $y 0.28; square m3 $x $y 0.4 }
proc via3 {x y} { square m3 $x $y 0.5;  square via3 $x $y 0.32; square m4 $x $y 0.5 }

# One generator cell for each set of parameters
proc place {device x y args} {
    set key [concat $device $args]
    if {![dict exists $::generated $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
        dict set ::generated $key $cell
        lappend ::devices $cell
    }
    box values 0 0 0 0
    getcell [dict get $::generated $key] child 0 0 parent [u $x] [u $y]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# One track a net, 1 um apart. The low band is reached from the n rows, the
# high band from above, and the amplifier band between them is shared by the
# two amplifiers, whose spans do not overlap. Tracks named vss.* are vss
# shields: vreff lies between two of them, vss.mid parts in from v2, each
# amplifier output has one on either side, and vss.hi separates the
# amplifier nets from the high band.
set track_pitch 1.0
set low  {vss vreff vss.ref in vss.mid v2 avneg vbn}
set band {tail fold1 fold2 mirror vcas pref gaten vss.a out vss.b casb gatep comp}
set high {vss.hi s1load r1c vref vdd vbp}

set y 0.0
foreach key $low {
    dict set tracks $key $y
    set y [expr {$y + $track_pitch}]
}
foreach key $band {
    foreach amp {s1 av} { dict set tracks $amp.$key $y }
    set y [expr {$y + $track_pitch}]
}
foreach key $high {
    dict set tracks $key $y
    set y [expr {$y + $track_pitch}]
}
set channel_top [expr {$y - $track_pitch}]
dict set tracks s1out [dict get $tracks s1.out]
dict set tracks avout [dict get $tracks av.out]

# Drops overlapping in y keep 0.8 um apart in x
proc free_x {x0 x1 y0 y1} {
    set lo [expr {min($y0, $y1) - 0.6}]
    set hi [expr {max($y0, $y1) + 0.6}]
    set n [expr {int(floor(($x1 - $x0) / 0.4 + 0.01))}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [grid [expr {$x0 + 0.4 * $i}]]
        set ok 1
        foreach d $::drops {
            lassign $d xd ylo yhi
            if {abs($x - $xd) < 0.79 && $ylo < $hi && $yhi > $lo} { set ok 0; break }
        }
        if {$ok} { return $x }
    }
    error "no free drop between x $x0 and $x1 at y $y0"
}

proc vertical {x y0 y1} {
    lappend ::drops [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# A pin on m1, m2 or m3 taken to the track of its net
proc drop {key layer x0 x1 y} {
    set yt [dict get $::tracks $key]
    set x [free_x $x0 $x1 $y $yt]
    vertical $x $y $yt
    dict lappend ::track_x $key $x
    switch $layer {
        m1 { via1 $x $y; via2 $x $y }
        m2 { via2 $x $y }
        m3 { square m3 $x $y 0.4 }
    }
    via2 $x $yt
    return $x
}

# Two tracks of one net joined by an m3 riser
proc link {from to x0 x1} {
    set ya [dict get $::tracks $from]
    set yb [dict get $::tracks $to]
    set x [free_x $x0 $x1 $ya $yb]
    vertical $x $ya $yb
    via2 $x $ya
    via2 $x $yb
    dict lappend ::track_x $from $x
    dict lappend ::track_x $to $x
}

proc draw_tracks {} {
    dict for {key xs} $::track_x {
        set y [dict get $::tracks $key]
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# MOS: gate contacts joined on m1, sources and drains on m2 straps. The gate
# strap runs 0.21 to 0.39 um off the diffusion, inside the contact pads of
# both the nfet and the pfet generator.
proc mos {type x y w l nf d g s side} {
    place $type $x $y w $w l $l nf $nf guard 0
    set p [expr {$l + 0.29}]
    set ys [grid [expr {$y - $w / 4.0}]]
    set yd [grid [expr {$y + $w / 4.0}]]
    set sx {}
    set dx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + ($k - $nf / 2.0) * $p}]
        if {$k % 2 == 0} { lappend sx $xc; via1 $xc $ys } else { lappend dx $xc; via1 $xc $yd }
    }
    set xs [drop $s m2 [expr {[lindex $sx 0] - 1.2}] [lindex $sx end] $ys]
    rect m2 [expr {min($xs, [lindex $sx 0]) - 0.2}] [expr {$ys - 0.2}] \
        [expr {[lindex $sx end] + 0.2}] [expr {$ys + 0.2}]
    set xd [drop $d m2 [lindex $dx 0] [expr {[lindex $dx end] + 1.2}] $yd]
    rect m2 [expr {[lindex $dx 0] - 0.2}] [expr {$yd - 0.2}] \
        [expr {max($xd, [lindex $dx end]) + 0.2}] [expr {$yd + 0.2}]

    set sign [expr {$side eq "top" ? 1 : -1}]
    set yg [expr {$y + $sign * ($w / 2.0 + 0.3)}]
    set gx0 [expr {$x - $nf / 2.0 * $p + 0.195}]
    set gx1 [expr {$x + $nf / 2.0 * $p - 0.195}]
    set xg [drop $g m1 [expr {$gx0 - 1.2}] [expr {$gx1 + 1.2}] [expr {$yg + $sign * 0.05}]]
    rect m1 [expr {min($gx0, $xg - 0.16)}] [expr {$yg - 0.09}] \
        [expr {max($gx1, $xg + 0.16)}] [expr {$yg + 0.09}]
}

proc row_end {x list} {
    foreach dev $list {
        lassign $dev type w l nf
        set x [expr {$x + $nf * ($l + 0.29) + 0.29 + 3.0}]
    }
    return [expr {$x - 3.0}]
}

# A row of MOS from x, diffusions centred on y, 3 um apart
proc mos_row {x y side list} {
    foreach dev $list {
        lassign $dev type w l nf d g s
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        mos $type [expr {$x + $width / 2.0}] $y $w $l $nf [net $d] [net $g] [net $s] $side
        set x [expr {$x + $width + 3.0}]
    }
    return [expr {$x - 3.0}]
}

# Resistor ends. A straight res_high_po ends in m1 pads, a snake of even nx
# in li at the bottom, where mcon and m1 are painted. The end positions were
# read back from the generated cells. An end named "-" is left for a bridge.
proc res_ends {type l nx} {
    if {$nx == 1} { return [list 0.0 [expr {$l / 2.0 + 1.0}] 0.0 [expr {-$l / 2.0 - 1.0}]] }
    if {$type eq "0p35"} {
        set pitch 0.83
        set ye [expr {$l / 2.0 - 1.08}]
    } else {
        set pitch 1.17
        set ye [expr {$l / 2.0 + 0.26}]
    }
    set xe [expr {($nx - 1) / 2.0 * $pitch}]
    return [list [expr {-$xe}] [expr {-$ye}] $xe [expr {-$ye}]]
}

proc res {type x y l nx first second} {
    if {$nx == 1} {
        place res_high_po_$type $x $y l $l nx 1 guard 0
    } else {
        place res_high_po_$type $x $y l $l nx $nx snake 1 guard 0
    }
    lassign [res_ends $type $l $nx] xa ya xb yb
    set ends [list [expr {$x + $xa}] [expr {$y + $ya}] [expr {$x + $xb}] [expr {$y + $yb}]]
    if {$nx > 1} {
        foreach {xc yc} $ends {
            rect viali [expr {$xc - 0.085}] [expr {$yc - 0.8}] [expr {$xc + 0.085}] [expr {$yc + 0.8}]
            rect m1 [expr {$xc - 0.145}] [expr {$yc - 0.86}] [expr {$xc + 0.145}] [expr {$yc + 0.86}]
        }
    }
    foreach net [list $first $second] {xc yc} $ends {
        if {$net eq "-"} { continue }
        set xd [drop $net m1 $xc [expr {$nx == 1 ? $xc + 0.8 : $xc}] $yc]
        rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xd + 0.16}] [expr {$yc + 0.16}]
    }
    return $ends
}

# m1 bridge between two resistor ends at one height
proc bridge {xa xb y} {
    rect m1 [expr {min($xa, $xb) - 0.16}] [expr {$y - 0.16}] [expr {max($xa, $xb) + 0.16}] [expr {$y + 0.16}]
}

# MIM with its plates taken down: the top plate on m4 to a via3, the bottom
# plate on m3 from its contact side. The via3 landing keeps 1.34 um from the
# capm. Without track heights both plates drop to the channel.
proc mim {x y w top bottom {ytop ""} {ybottom ""}} {
    place cap_mim_m3_1 $x $y w $w l $w
    set hw [expr {$w / 2.0}]
    set xb [expr {$x + $hw + 0.35}]
    if {$ytop eq ""} { set ytop [expr {$y - $hw - 1.8}] }
    rect m4 [expr {$x - 0.5}] [expr {$y - $hw + 1.0}] [expr {$x + 0.5}] $ytop
    via3 $x $ytop
    if {$ybottom eq ""} {
        drop $top m3 $x $x $ytop
        drop $bottom m3 $xb $xb [expr {$y - $hw}]
        return
    }
    via2 $x $ytop
    via2 $xb $ybottom
    rect m3 [expr {$xb - 0.2}] [expr {$y - $hw}] [expr {$xb + 0.2}] $ybottom
}

# Tap ring on the centre line of a box, contacts kept off the corners
proc ring {type x0 y0 x1 y1} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    foreach {layer h inset} [list $diff 0.205 0 li 0.085 0 $cont 0.085 0.5 viali 0.085 0.5 m1 0.15 0] {
        rect $layer [expr {$x0 - $h + $inset}] [expr {$y0 - $h}] [expr {$x1 + $h - $inset}] [expr {$y0 + $h}]
        rect $layer [expr {$x0 - $h + $inset}] [expr {$y1 - $h}] [expr {$x1 + $h - $inset}] [expr {$y1 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h + $inset}] [expr {$x0 + $h}] [expr {$y1 + $h - $inset}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h + $inset}] [expr {$x1 + $h}] [expr {$y1 + $h - $inset}]
    }
    if {$type eq "n"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }
}

# ------------------------------------------------------------------------------
# Amplifiers
# ------------------------------------------------------------------------------
# Input pair units in a row pattern: A is Minn, B is Minp, D a dummy tied off
proc pair {type w l nf pattern} {
    set list {}
    foreach unit [split $pattern ""] {
        switch $unit {
            A { lappend list [list $type $w $l $nf fold1 inn tail] }
            B { lappend list [list $type $w $l $nf fold2 inp tail] }
            D { lappend list [list $type $w $l 2 vss vss vss] }
        }
    }
    return $list
}

proc net {name} {
    if {[dict exists $::map $name]} { return [dict get $::map $name] }
    if {$name in {vdd vss vbn vbp}} { return $name }
    return $::amp.$name
}

# n row under the channel and p row over it, each in its own tap ring; then
# Cbat, Cc and a ringed group of Rz, Rbat4 to Rbat1 and Rcasb right of the
# p row, all ending just over the channel
proc amplifier {name x inp inn out nrow prow passives} {
    set ::amp $name
    set ::map [dict create inp $inp inn $inn out $out]
    set top $::channel_top
    set yn -9.5
    set yp [expr {$top + 9.5}]
    set xn [row_end $x $nrow]
    set xp [row_end $x $prow]
    set x0 [expr {$x - 1.5}]
    set xn1 [expr {$xn + 1.5}]
    set xp1 [expr {$xp + 1.5}]

    # Cbat and Cc
    lassign $passives wbat wcc lz lcasb
    set xc [expr {$xp1 + 2.0}]
    foreach {w plate} [list $wbat gatep $wcc comp] {
        set xc [expr {$xc + $w / 2.0 + 1.0}]
        mim $xc [expr {$top + 3.0 + $w / 2.0 + 1.8}] $w $name.$plate $name.gaten
        set xc [expr {$xc + $w / 2.0 + 3.0}]
    }

    # Rz, the Rbat chain and Rcasb, ends 5.5 um over the channel
    set ye [expr {$top + 5.5}]
    set xg0 [expr {$xc - 1.0}]
    set xr [expr {$xg0 + 3.0}]
    res 0p69 $xr [expr {$ye + $lz / 2.0 + 1.0}] $lz 1 $out $name.comp
    set xr [expr {$xr + 5.0}]
    set lbat 84.095
    set ybat [expr {$ye + $lbat / 2.0 - 1.08}]
    set chain [list $name.gatep rbat3 rbat2 rbat1 $name.pref]
    set last {}
    for {set k 0} {$k < 4} {incr k} {
        set first [lindex $chain $k]
        set second [lindex $chain [expr {$k + 1}]]
        if {$k > 0} { set first - }
        if {$k < 3} { set second - }
        set ends [res 0p35 $xr $ybat $lbat 6 $first $second]
        if {$k > 0} { bridge [lindex $last 2] [lindex $ends 0] $ye }
        set last $ends
        set xr [expr {$xr + 6.5}]
    }
    set xr [expr {$xr - 1.5}]
    res 0p35 $xr [expr {$ye + $lcasb / 2.0 - 1.08}] $lcasb 2 $name.casb vdd
    set xg1 [expr {$xr + 3.0}]
    ring p $xg0 [expr {$top + 1.5}] $xg1 [expr {$ybat + 44.0}]
    drop vss.hi m1 [expr {$xg0 + 1.0}] [expr {$xg0 + 3.0}] [expr {$top + 1.5}]

    # Rows last, so their drops move round the fixed drops of the passives
    mos_row $x $yn top $nrow
    mos_row $x $yp bottom $prow
    ring p $x0 [expr {$yn - 7.0}] $xn1 [expr {$yn + 7.0}]
    ring n $x0 [expr {$yp - 7.5}] $xp1 [expr {$yp + 7.5}]
    foreach f {0.25 0.75} {
        set xt [expr {$x0 + $f * ($xn1 - $x0)}]
        drop vss m1 $xt [expr {$xt + 8.0}] [expr {$yn + 7.0}]
        set xt [expr {$x0 + $f * ($xp1 - $x0)}]
        drop vdd m1 $xt [expr {$xt + 8.0}] [expr {$yp - 7.5}]
    }

    # Output shields, tied to vss.hi left of the rows
    set xs [lsort -real [dict get $::track_x $out]]
    foreach side {vss.a vss.b} {
        dict lappend ::track_x $name.$side [expr {[lindex $xs end] + 1.0}]
        link $name.$side vss.hi [expr {$x0 - 2.4}] $x0
    }
    return [list $x0 $xn1 [expr {$xg1 + 0.2}]]
}

# ------------------------------------------------------------------------------
# Stage-1 amplifier
# ------------------------------------------------------------------------------
lassign [amplifier s1 1.5 vreff in s1out [concat \
    [pair nfet_01v8_lvt 10 1 6 DABBAABBAD] {
    {nfet_01v8    10 4 3 tail   vbn    vss}
    {nfet_01v8     6 8 2 mirror mirror vss}
    {nfet_01v8     6 8 2 gaten  mirror vss}
    {nfet_01v8   2.5 4 1 vcas   vbn    vss}
    {nfet_01v8     2 4 1 pref   vbn    vss}
    {nfet_01v8    10 1 2 out    gaten  vss}
}] {
    {pfet_01v8        10   2 12 fold1  vbp   vdd}
    {pfet_01v8        10   2 12 fold2  vbp   vdd}
    {pfet_01v8_lvt     8 0.5  6 mirror vcas  fold1}
    {pfet_01v8_lvt     8 0.5  6 gaten  vcas  fold2}
    {pfet_01v8_lvt     4 0.5  2 vcas   vcas  casb}
    {pfet_01v8_lvt     5   1  1 pref   pref  vdd}
    {pfet_01v8_lvt 10.25   1  4 out    gatep vdd}
} {22.2 27.2 6 37.01}] s1_x0 s1_xn s1_x1

# vreff between vss and vss.ref over the span of its drops
set xs [lsort -real [dict get $track_x vreff]]
link vss vss.ref [expr {$s1_x0 - 1.0}] $s1_x0
dict lappend track_x vss.ref [expr {[lindex $xs end] + 2.0}]
dict lappend track_x vss [expr {[lindex $xs end] + 2.0}]

# ------------------------------------------------------------------------------
# C1 and C2 array
# ------------------------------------------------------------------------------
# Common centroid with a ring of dummies, top row first. A is a C1 unit
# (in over s1load), B a C2 unit (v2 over vss), D a dummy with both plates on
# vss. Each row takes its plates to four m2 tracks below it, and one m3 riser
# a net at the left side joins the rows to the channel.
set pattern {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}
set plates {A {in s1load} B {v2 vss} D {vss vss}}
set level {in 0 s1load 1 v2 3 vss 2}
set riser {in in s1load s1load v2 v2 vss vss.hi}
set xa [expr {$s1_x1 + 16.0}]
set ya [expr {$channel_top + 17.0 + 25.3 * ([llength $pattern] - 1)}]
set local {}
foreach line $pattern {
    set xu $xa
    foreach unit $line {
        lassign [dict get $plates $unit] top bottom
        set ytop [expr {$ya - 11.2 - 0.9 * [dict get $level $top]}]
        set ybottom [expr {$ya - 11.2 - 0.9 * [dict get $level $bottom]}]
        mim $xu $ya 18.9 $top $bottom $ytop $ybottom
        dict lappend local [list $top $ytop] $xu
        dict lappend local [list $bottom $ybottom] [expr {$xu + 9.8}]
        set xu [expr {$xu + 24.8}]
    }
    set ya [expr {$ya - 25.3}]
}
set xe [expr {$xa - 14.5}]
foreach net {in s1load vss v2} {
    set ys {}
    dict for {key xs} $local {
        lassign $key name y
        if {$name eq $net} { lappend ys $y }
    }
    set key [dict get $riser $net]
    set yt [dict get $tracks $key]
    set ymax [tcl::mathfunc::max {*}$ys]
    set x [free_x $xe [expr {$xe + 3.0}] $yt $ymax]
    vertical $x $yt $ymax
    via2 $x $yt
    dict lappend track_x $key $x
    dict for {k xs} $local {
        lassign $k name y
        if {$name ne $net} { continue }
        via2 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }
    set xe [expr {$x + 0.8}]
}
set xb [expr {$xu - 24.8 + 15.0}]

# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------
# R1, R2 and Rfb are equal segments with a dummy at each end, R2 among the R1
# units. R1 units in series meet on m1 bridges, except at r1c, which passes
# R2 in the channel. Only in, r1c, s1load, v2 and avneg reach the channel,
# and out is the bridge between R1a and Rfb. The dummies are tied to the ring
# on m1, and Rg follows as a snake.
set lunit 76.76
set yr [expr {$channel_top + 5.5 + $lunit / 2.0 + 1.0}]
set ytop [expr {$yr + $lunit / 2.0 + 1.0}]
set ybot [expr {$yr - $lunit / 2.0 - 1.0}]
set xr [expr {$xb + 3.0}]
set xr0 [expr {$xr - 3.0}]
set ring_top [expr {$yr + 43.5}]
set ring_bottom [expr {$channel_top + 1.5}]
set segments {
    vss     vss
    -       in
    -       -
    r1c     -
    s1load  v2
    -       r1c
    -       -
    -       -
    -       avneg
    vss     vss
}
set xs {}
foreach {top bottom} $segments {
    if {$top eq "vss"} {
        place res_high_po_0p69 $xr $yr l $lunit nx 1 guard 0
        rect m1 [expr {$xr - 0.16}] $ytop [expr {$xr + 0.16}] $ring_top
        rect m1 [expr {$xr - 0.16}] $ybot [expr {$xr + 0.16}] $ring_bottom
    } else {
        res 0p69 $xr $yr $lunit 1 $top $bottom
    }
    lappend xs $xr
    set xr [expr {$xr + 2.0}]
}
foreach {k y} [list 1 $ytop 2 $ybot 5 $ytop 6 $ybot 7 $ytop] {
    bridge [lindex $xs $k] [lindex $xs [expr {$k + 1}]] $y
}
link vss.mid vss [expr {$s1_x1 - 1.6}] [expr {$s1_x1 + 0.6}]
dict lappend track_x vss.mid [expr {[lindex [lsort -real [dict get $track_x in]] end] + 1.5}]
set out_x [expr {([lindex $xs 7] + [lindex $xs 8]) / 2.0}]
set xr [expr {$xr + 2.0}]
set lg 52.66
res 0p69 $xr [expr {$channel_top + 5.5 + $lg / 2.0 + 0.26}] $lg 4 avneg vref
set xr1 [expr {$xr + 4.5}]
ring p $xr0 $ring_bottom $xr1 $ring_top
drop vss.hi m1 [expr {$xr0 + 0.5}] [expr {$xr0 + 2.5}] $ring_bottom

# ------------------------------------------------------------------------------
# Av2 amplifier
# ------------------------------------------------------------------------------
lassign [amplifier av [expr {$xr1 + 6.0}] v2 avneg avout [concat \
    [pair nfet_01v8_lvt 10 1.5 2 DABBAD] {
    {nfet_01v8     6 4 2 tail   vbn    vss}
    {nfet_01v8     6 6 1 mirror mirror vss}
    {nfet_01v8     6 6 1 gaten  mirror vss}
    {nfet_01v8   1.5 4 1 vcas   vbn    vss}
    {nfet_01v8   1.5 4 1 pref   vbn    vss}
    {nfet_01v8   7.5 1 2 out    gaten  vss}
}] {
    {pfet_01v8       8   2 6 fold1  vbp   vdd}
    {pfet_01v8       8   2 6 fold2  vbp   vdd}
    {pfet_01v8_lvt  10 0.5 2 mirror vcas  fold1}
    {pfet_01v8_lvt  10 0.5 2 gaten  vcas  fold2}
    {pfet_01v8_lvt   3 0.5 2 vcas   vcas  casb}
    {pfet_01v8_lvt   5   1 1 pref   pref  vdd}
    {pfet_01v8_lvt  11   1 5 out    gatep vdd}
} {22.2 25.3 20 62.01}] av_x0 av_xn av_x1

# ------------------------------------------------------------------------------
# Tracks and port labels
# ------------------------------------------------------------------------------
link vss vss.hi [expr {$s1_x0 - 4.4}] [expr {$s1_x0 - 1.0}]
link vss vss.hi [expr {$av_x1 + 0.5}] [expr {$av_x1 + 3.0}]
draw_tracks
foreach net {in s1out s1load avout vreff vref vbn vbp vdd vss v2} {
    set y [dict get $tracks $net]
    set x [lindex [lsort -real [dict get $track_x $net]] 0]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c m2
}
box values [u [expr {$out_x - 0.2}]] [u [expr {$ytop - 0.16}]] [u [expr {$out_x + 0.2}]] [u [expr {$ytop + 0.16}]]
label out c m1

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
cellname filepath ibas_core $out
foreach cell $devices {
    if {[cellname list filepath $cell] eq "default"} { cellname filepath $cell $out }
}
select top cell
writeall force ibas_core {*}$devices
gds write build/gds/ibas_core.gds
quit -noprompt
