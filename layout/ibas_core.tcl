# ==============================================================================
# ibas_core.tcl  Drawn DDF shaper core from the kit's generators
# ==============================================================================
# Every device is a generator cell. Each pin is dropped on m3 to one m2 track
# of its net in a channel between the n rows (below) and the p rows and the
# amplifier capacitors (above). The resistor bank and the C1/C2 array sit
# below the channel, beside the n rows.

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
# Channel and drops
# ------------------------------------------------------------------------------
# The channel holds a lower track for every net, reached from below, and an
# upper track for the nets of the p rows and capacitors, reached from above.
# Drops from the two sides then never cross, and a tie at the left end joins
# the two tracks of a net.
set track_pitch 0.6

proc channel {base lower upper} {
    set y $base
    foreach side {lo hi} nets [list $lower $upper] {
        foreach net $nets {
            dict set ::tracks [list $side $net] $y
            set y [expr {$y + $::track_pitch}]
        }
    }
    return [expr {$y - $::track_pitch}]
}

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

proc drop {net layer x0 x1 y} {
    set key [list [expr {$y > $::channel_top ? "hi" : "lo"}] $net]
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

proc draw_tracks {x0 x1} {
    dict for {key xs} $::track_x {
        lassign $key side net
        if {$side eq "hi"} {
            set ylo [dict get $::tracks [list lo $net]]
            set yhi [dict get $::tracks $key]
            set x [free_x $x0 $x1 $ylo $yhi]
            vertical $x $ylo $yhi
            via2 $x $ylo
            via2 $x $yhi
            dict lappend ::track_x [list lo $net] $x
            dict lappend ::track_x $key $x
        }
    }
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

# Straight resistors end in m1 pads. Snakes of even nx end in li at the
# bottom, so mcon and m1 are painted there. The end positions were read back
# from the generated cells.
proc res {type x y l nx top bottom} {
    if {$nx == 1} {
        place res_high_po_$type $x $y l $l nx 1 guard 0
        set ye [expr {$l / 2.0 + 1.0}]
        drop $top m1 $x $x [expr {$y + $ye}]
        set xb [drop $bottom m1 $x [expr {$x + 0.8}] [expr {$y - $ye}]]
        rect m1 [expr {$x - 0.16}] [expr {$y - $ye - 0.16}] [expr {$xb + 0.16}] [expr {$y - $ye + 0.16}]
        return
    }
    place res_high_po_$type $x $y l $l nx $nx snake 1 guard 0
    if {$type eq "0p35"} {
        set pitch 0.83
        set ye [expr {$l / 2.0 - 1.08}]
    } else {
        set pitch 1.17
        set ye [expr {$l / 2.0 + 0.26}]
    }
    set xe [expr {($nx - 1) / 2.0 * $pitch}]
    foreach net [list $top $bottom] xc [list [expr {$x - $xe}] [expr {$x + $xe}]] {
        rect viali [expr {$xc - 0.085}] [expr {$y - $ye - 0.8}] [expr {$xc + 0.085}] [expr {$y - $ye + 0.8}]
        rect m1 [expr {$xc - 0.145}] [expr {$y - $ye - 0.86}] [expr {$xc + 0.145}] [expr {$y - $ye + 0.86}]
        drop $net m1 $xc $xc [expr {$y - $ye}]
    }
}

# MIM with its plates taken down: the top plate on m4 to a via3, the bottom
# plate on m3 from its contact side. The via3 landing keeps 1.34 um from the
# capm. Without track heights both plates drop to the main channel.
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
# Channel
# ------------------------------------------------------------------------------
set ports {in s1out s1load avout out vreff vref vbn vbp vdd vss}
set inner {tail fold1 fold2 mirror gaten vcas casb pref rbat1 rbat2 rbat3 gatep comp}
# in and v2 have supply tracks beside them
set lower {in vss v2 vdd s1out s1load avout out vreff vref vbn vbp avneg r1a r1b r1c r1d r1e}
set upper {vdd vbp s1out avout}
foreach amp {s1 av} {
    foreach n $inner { lappend lower $amp.$n }
    foreach n {fold1 fold2 mirror gaten vcas casb pref gatep comp} { lappend upper $amp.$n }
}
set channel_top [channel 0 $lower $upper]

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

# n row under the channel and p row over it, each in its own tap ring
proc amplifier {name x inp inn out nrow prow} {
    set ::amp $name
    set ::map [dict create inp $inp inn $inn out $out]
    set yn -9.5
    set yp [expr {$::channel_top + 9.5}]
    set xn [mos_row $x $yn top $nrow]
    set xp [mos_row $x $yp bottom $prow]
    set x0 [expr {$x - 1.5}]
    set x1 [expr {max($xn, $xp) + 1.5}]
    ring p $x0 [expr {$yn - 7.0}] $x1 [expr {$yn + 7.0}]
    ring n $x0 [expr {$yp - 7.5}] $x1 [expr {$yp + 7.5}]
    foreach f {0.25 0.75} {
        set xt [expr {$x0 + $f * ($x1 - $x0)}]
        drop vss m1 $xt [expr {$xt + 8.0}] [expr {$yn + 7.0}]
        drop vdd m1 $xt [expr {$xt + 8.0}] [expr {$yp - 7.5}]
    }
    return [expr {$x1 + 4.0}]
}

set x [amplifier s1 1.5 vreff in s1out [concat {
    {nfet_01v8     6 8 2 mirror mirror vss}
    {nfet_01v8     6 8 2 gaten  mirror vss}
    {nfet_01v8   2.5 4 1 vcas   vbn    vss}
    {nfet_01v8     2 4 1 pref   vbn    vss}
    {nfet_01v8    10 4 3 tail   vbn    vss}
} [pair nfet_01v8_lvt 10 1 6 DABBAABBAD] {
    {nfet_01v8    10 1 2 out    gaten  vss}
}] {
    {pfet_01v8        10   2 12 fold1  vbp   vdd}
    {pfet_01v8        10   2 12 fold2  vbp   vdd}
    {pfet_01v8_lvt     8 0.5  6 mirror vcas  fold1}
    {pfet_01v8_lvt     8 0.5  6 gaten  vcas  fold2}
    {pfet_01v8_lvt     4 0.5  2 vcas   vcas  casb}
    {pfet_01v8_lvt     5   1  1 pref   pref  vdd}
    {pfet_01v8_lvt 10.25   1  4 out    gatep vdd}
}]

set x [amplifier av $x v2 avneg avout [concat {
    {nfet_01v8     6 6 1 mirror mirror vss}
    {nfet_01v8     6 6 1 gaten  mirror vss}
    {nfet_01v8   1.5 4 1 vcas   vbn    vss}
    {nfet_01v8   1.5 4 1 pref   vbn    vss}
    {nfet_01v8     6 4 2 tail   vbn    vss}
} [pair nfet_01v8_lvt 10 1.5 2 DABBAD] {
    {nfet_01v8   7.5 1 2 out    gaten  vss}
}] {
    {pfet_01v8       8   2 6 fold1  vbp   vdd}
    {pfet_01v8       8   2 6 fold2  vbp   vdd}
    {pfet_01v8_lvt  10 0.5 2 mirror vcas  fold1}
    {pfet_01v8_lvt  10 0.5 2 gaten  vcas  fold2}
    {pfet_01v8_lvt   3 0.5 2 vcas   vcas  casb}
    {pfet_01v8_lvt   5   1 1 pref   pref  vdd}
    {pfet_01v8_lvt  11   1 5 out    gatep vdd}
}]

# Amplifier capacitors over the channel, right of the p rows
set xc [expr {$x + 2.0}]
foreach {w top bottom} {22.2 s1.gatep s1.gaten  27.2 s1.comp s1.gaten
                        22.2 av.gatep av.gaten  25.3 av.comp av.gaten} {
    set xc [expr {$xc + $w / 2.0 + 1.0}]
    mim $xc [expr {$::channel_top + 3.0 + $w / 2.0 + 1.8}] $w $top $bottom
    set xc [expr {$xc + $w / 2.0 + 3.0}]
}

# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------
# R1, R2 and Rfb are equal segments, R2 in the middle of R1, a dummy at
# each end
set yr -48.0
set xr [expr {$x + 2.0}]
foreach {top bottom} {vss vss out avneg out r1a r1a r1b r1b r1c s1load v2
                      r1c r1d r1d r1e r1e in vss vss} {
    res 0p69 $xr $yr 76.76 1 $top $bottom
    set xr [expr {$xr + 2.0}]
}
set xr [expr {$xr + 2.0}]
res 0p69 $xr $yr 52.66 4 avneg vref
set xr [expr {$xr + 5.0}]
res 0p69 $xr $yr 6 1 s1out s1.comp
res 0p69 [expr {$xr + 3.0}] $yr 20 1 avout av.comp
set xr [expr {$xr + 6.0}]
res 0p35 $xr $yr 37.01 2 vdd s1.casb
res 0p35 [expr {$xr + 3.0}] $yr 62.01 2 vdd av.casb
set xr [expr {$xr + 8.0}]
foreach amp {s1 av} {
    foreach {top bottom} {pref rbat1 rbat1 rbat2 rbat2 rbat3 rbat3 gatep} {
        res 0p35 $xr $yr 84.095 6 $amp.$top $amp.$bottom
        set xr [expr {$xr + 6.5}]
    }
}
ring p [expr {$x - 1.0}] [expr {$yr - 45.0}] [expr {$xr - 2.75}] [expr {$yr + 45.0}]
drop vss m1 [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$yr + 45.0}]

# ------------------------------------------------------------------------------
# C1 and C2 array
# ------------------------------------------------------------------------------
# Common centroid with a ring of dummies, top row first. A is a C1 unit
# (in over s1load), B a C2 unit (v2 over vss), D a dummy with both plates on
# vss. Each row takes its plates down to four m2 tracks below it, which leave
# the array on its left side.
set pattern {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}
set plates {A {in s1load} B {v2 vss} D {vss vss}}
set level {in 0 s1load 1 v2 2 vss 3}
set xa [expr {$xr + 22.0}]
set ya -13.5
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
dict for {key xs} $local {
    lassign $key net y
    set xe [drop $net m2 [expr {$xa - 21.0}] [expr {$xa - 12.0}] $y]
    rect m2 [expr {$xe - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
# Tracks and port labels
# ------------------------------------------------------------------------------
draw_tracks -40.0 -2.0
foreach net [concat $ports v2] {
    set y [dict get $tracks [list lo $net]]
    set x [lindex [lsort -real [dict get $track_x [list lo $net]]] 0]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c m2
}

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
