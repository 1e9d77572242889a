# ==============================================================================
# ibas_core.tcl  Drawn DDF shaper core from the kit's generators
# ==============================================================================
# Every device is a generator cell, and most pins drop on m3 to an m2 track
# of their net in one channel along the core. Left to right the core holds the
# stage-1 amplifier, the C1/C2 array, the resistor bank, the Av2 amplifier,
# R3, the C3 array, the Av3 amplifier and its Co array. Each amplifier has
# its n row under the channel and its p row, capacitors and resistors over
# it, so its own nets stay inside its span. The switches and mode drivers
# stand in rows under the channel, each switch beside the resistors it serves.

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
set amp ""
set map {}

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

proc label_box {name layer x y} {
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# One track a net, 1 um apart. The low band is reached from the switch rows
# and the n rows, the high band from above, and the amplifier band between
# them is shared by the three amplifiers, whose spans do not overlap. Tracks
# named vss.* are vss shields: vreff lies between two of them, vss.mid parts
# in from v2, each amplifier output has one on either side, and vss.hi
# separates the amplifier nets from the high band. vss and vdd lie at the
# two edges, under m4 rails.
set track_pitch 1.0
set low  {vss vreff vss.ref ddf3 ddf3_b ddf3_d tlong tlong_b tlong_d
          in vss.mid v2 avneg vbn r1a r1al r1b r1bl r2u r2s r2b r2q r2e r2c
          cxb v3 r3s r3q r3e r3c r3 out a3fb}
set band {tail tailp fold1 fold2 mirror vcas pref gaten vss.a out vss.b casb gatep comp
          rref xcn vsw}
set high {vss.hi s1load avload vref vbp vdd}

set y 0.0
foreach key $low {
    dict set tracks $key $y
    set y [expr {$y + $track_pitch}]
}
foreach key $band {
    foreach name {s1 av av3} { dict set tracks $name.$key $y }
    set y [expr {$y + $track_pitch}]
}
foreach key $high {
    dict set tracks $key $y
    set y [expr {$y + $track_pitch}]
}
set channel_top [expr {$y - $track_pitch}]
dict set tracks s1out [dict get $tracks s1.out]
dict set tracks avout [dict get $tracks av.out]

# Av3 takes the band tracks of the other amplifiers' nets under its own
# names. Its output runs in the low band, so the shield tracks are free too.
foreach {alias key} {tailn tail foldn fold1 foldp fold2 vcp vcas vcn gaten nref vss.a
                     steer out psink vss.b xcp casb sinkn gatep sinkp comp} {
    dict set tracks av3.$alias [dict get $tracks av3.$key]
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

# m4 rail over a supply track, on a via3 at every riser that lands on it
proc rail {key width} {
    set y [dict get $::tracks $key]
    set xs {}
    foreach d $::drops {
        lassign $d x ylo yhi
        if {$x in [dict get $::track_x $key] && $ylo <= $y && $yhi >= $y} {
            via3 $x $y
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    set h [expr {$width / 2.0}]
    rect m4 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $h}]
}

# A loop-break pair: the amplifier output labelled on its track, the load
# net brought on an m3 riser to the same height 1.2 um to the right, so the
# join one level up is short
proc break_pair {drive load x0 x1} {
    set yd [dict get $::tracks $drive]
    set yl [dict get $::tracks $load]
    set xd [free_x $x0 $x1 $yd $yl]
    vertical $xd [expr {$yd - 0.35}] [expr {$yd + 0.35}]
    via2 $xd $yd
    dict lappend ::track_x $drive $xd
    label_box $drive m3 $xd $yd
    set x [free_x [expr {$xd + 1.2}] $x1 $yd $yl]
    vertical $x $yd $yl
    via2 $x $yl
    square m3 $x $yd 0.4
    dict lappend ::track_x $load $x
    label_box $load m3 $x $yd
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Finger pitch of the MOS generator, wider where it interleaves the gate
# contacts
proc pitch {l nf} { return [expr {$nf > 1 && $l < 0.26 ? $l + 0.33 : $l + 0.29}] }

# MOS: gate contacts joined on m1 on one side, sources and drains on
# m2 straps. The gate strap runs 0.19 to 0.51 um off the diffusion, over the
# contact pads of both the nfet and the pfet generator. It is as tall as the
# via pad of its drop, because a drop between two contact pads otherwise
# leaves an m1 notch under 0.14 um. Source and drain straps keep 0.6 um
# apart in y; on a device narrower than 1 um (one finger) both sit on the
# centre line.
proc mos {type x y w l nf d g s side} {
    place $type $x $y w $w l $l nf $nf guard 0
    set p [pitch $l $nf]
    set ys [grid [expr {$y - max($w / 4.0, 0.3)}]]
    set yd [grid [expr {$y + max($w / 4.0, 0.3)}]]
    if {$w < 1.0} {
        set ys $y
        set yd $y
    }
    set sx {}
    set dx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + ($k - $nf / 2.0) * $p}]
        if {$k % 2 == 0} { lappend sx $xc; via1 $xc $ys } else { lappend dx $xc; via1 $xc $yd }
    }
    set xs [drop $s m2 [expr {[lindex $sx 0] - 1.2}] [lindex $sx end] $ys]
    rect m2 [expr {min($xs, [lindex $sx 0]) - 0.2}] [expr {$ys - 0.2}] \
        [expr {[lindex $sx end] + 0.2}] [expr {$ys + 0.2}]
    # A drain may drop up to 2 um right of its last column, round a drop from
    # the resistors above
    set xd [drop $d m2 [lindex $dx 0] [expr {[lindex $dx end] + 2.0}] $yd]
    rect m2 [expr {[lindex $dx 0] - 0.2}] [expr {$yd - 0.2}] \
        [expr {max($xd, [lindex $dx end]) + 0.2}] [expr {$yd + 0.2}]

    set sign [expr {$side eq "top" ? 1 : -1}]
    set yg [expr {$y + $sign * ($w / 2.0 + 0.3)}]
    set gx0 [expr {$x - $nf / 2.0 * $p + 0.195}]
    set gx1 [expr {$x + $nf / 2.0 * $p - 0.195}]
    set yv [expr {$yg + $sign * 0.05}]
    set xg [drop $g m1 [expr {$gx0 - 1.2}] [expr {$gx1 + 1.2}] $yv]
    rect m1 [expr {min($gx0, $xg - 0.16)}] [expr {$yv - 0.16}] \
        [expr {max($gx1, $xg + 0.16)}] [expr {$yv + 0.16}]

    # Below l = 0.26 um the generator puts the gate contacts of a multi-finger
    # device on alternate sides, so a strap on the far side joins the first
    # one through an m1 bar left of the diffusion
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    if {$interleaved} {
        set xb [expr {$x - $nf / 2.0 * $p - 0.65}]
        set yf [expr {2.0 * $y - $yv}]
        rect m1 $xb [expr {$yf - 0.16}] $gx1 [expr {$yf + 0.16}]
        rect m1 $xb [expr {$yv - 0.16}] $gx0 [expr {$yv + 0.16}]
        rect m1 $xb [expr {min($yf, $yv) - 0.16}] [expr {$xb + 0.3}] [expr {max($yf, $yv) + 0.16}]
    }

    # The unused contact pads of a short gate are under the m1 minimum area
    if {$l < 0.5 && !$interleaved} {
        set yb [expr {$y - $sign * ($w / 2.0 + 0.275)}]
        for {set k 0} {$k < $nf} {incr k} {
            set xk [expr {$x + ($k - $nf / 2.0 + 0.5) * $p}]
            rect m1 [expr {$xk - 0.145}] [expr {$yb + $sign * 0.05}] [expr {$xk + 0.145}] [expr {$yb - $sign * 0.3}]
        }
    }
}

proc row_end {x list} {
    foreach dev $list {
        lassign $dev type w l nf
        set x [expr {$x + $nf * [pitch $l $nf] + 0.29 + 3.0}]
    }
    return [expr {$x - 3.0}]
}

proc net {name} {
    if {[dict exists $::map $name]} { return [dict get $::map $name] }
    if {$::amp eq "" || $name in {vdd vss vss.hi vbn vbp}} { return $name }
    return $::amp.$name
}

# A row of MOS from x, diffusions centred on y, 3 um apart
proc mos_row {x y side list} {
    foreach dev $list {
        lassign $dev type w l nf d g s
        set width [expr {$nf * [pitch $l $nf] + 0.29}]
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

# A straight dummy segment tied to the ring above and below on m1
proc dummy {x y l ring_bottom ring_top} {
    place res_high_po_0p69 $x $y l $l nx 1 guard 0
    rect m1 [expr {$x - 0.16}] [expr {$y + $l / 2.0 + 1.0}] [expr {$x + 0.16}] $ring_top
    rect m1 [expr {$x - 0.16}] [expr {$y - $l / 2.0 - 1.0}] [expr {$x + 0.16}] $ring_bottom
}

# Straight segments of one width from x, 2 um apart; returns their centres.
# Each entry is a length ("unit" for lunit) and the nets at the top and the
# bottom end, vss at both for a dummy. An end named "<" is bridged to the same
# end of the segment on its left, and "-" waits for that bridge. A short
# segment stands on the bottom line, or hangs from the top line where only
# its top end is bridged.
proc segments {x ybot lunit table ring_bottom ring_top} {
    set ytop [expr {$ybot + $lunit + 2.0}]
    set xs {}
    foreach {l top bottom} $table {
        if {$l eq "unit"} { set l $lunit }
        set y [expr {$ybot + $l / 2.0 + 1.0}]
        if {$top in {< -} && $bottom ni {< -}} { set y [expr {$ytop - $l / 2.0 - 1.0}] }
        if {$top eq "vss"} {
            dummy $x $y $l $ring_bottom $ring_top
        } else {
            set ends [res 0p69 $x $y $l 1 [string map {< -} $top] [string map {< -} $bottom]]
            if {$top eq "<"} { bridge [lindex $xs end] $x [lindex $ends 1] }
            if {$bottom eq "<"} { bridge [lindex $xs end] $x [lindex $ends 3] }
        }
        lappend xs $x
        set x [expr {$x + 2.0}]
    }
    return $xs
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

# A row under the channel in its own tap ring, tied to vss (n devices) or
# vdd (p devices) on its left side; returns the ring's right edge
proc mos_group {x y h type list} {
    mos_row $x $y top $list
    set x0 [expr {$x - 3.5}]
    set x1 [expr {[row_end $x $list] + 1.5}]
    if {$type eq "n"} { set tap p; set supply vss } else { set tap n; set supply vdd }
    ring $tap $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    drop $supply m1 [expr {$x0 + 0.5}] [expr {$x0 + 2.0}] [expr {$y + $h}]
    return $x1
}

# Common-centroid MIM array, top row first. Each row takes its plates to m2
# tracks below it at the levels given, and one m3 riser a net at the left
# side joins the rows to the channel track named in risers.
proc mim_array {xa pattern plates levels risers pitch} {
    set ya [expr {$::channel_top + 17.0 + $pitch * ([llength $pattern] - 1)}]
    set local {}
    foreach line $pattern {
        set xu $xa
        foreach unit $line {
            lassign [dict get $plates $unit] top bottom
            set ytop [expr {$ya - 11.2 - 0.9 * [dict get $levels $top]}]
            set ybottom [expr {$ya - 11.2 - 0.9 * [dict get $levels $bottom]}]
            mim $xu $ya 18.9 $top $bottom $ytop $ybottom
            dict lappend local [list $top $ytop] $xu
            dict lappend local [list $bottom $ybottom] [expr {$xu + 9.8}]
            set xu [expr {$xu + 24.8}]
        }
        set ya [expr {$ya - $pitch}]
    }
    set xe [expr {$xa - 15.5}]
    foreach {net key} $risers {
        set ys {}
        dict for {k xs} $local {
            lassign $k name y
            if {$name eq $net} { lappend ys $y }
        }
        set yt [dict get $::tracks $key]
        set ymax [tcl::mathfunc::max {*}$ys]
        set x [free_x $xe [expr {$xe + 3.0}] $yt $ymax]
        vertical $x $yt $ymax
        via2 $x $yt
        dict lappend ::track_x $key $x
        dict for {k xs} $local {
            lassign $k name y
            if {$name ne $net} { continue }
            via2 $x $y
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
        }
        set xe [expr {$x + 0.8}]
    }
    return [expr {$xu - 24.8 + 15.0}]
}

# ------------------------------------------------------------------------------
# Amplifiers
# ------------------------------------------------------------------------------
# Input pair units in a row pattern: A is the inn device, B the inp device,
# D a dummy tied off to the rail of its row. The Av2 amplifier has an NMOS
# pair in the n row and a PMOS pair at the end of the p row, past the n
# row's pair, so that the PMOS gate drops to the low band clear the n row's
# drops.
proc pair {type w l nf pattern a b rail} {
    set list {}
    foreach unit [split $pattern ""] {
        switch $unit {
            A { lappend list [concat $type $w $l $nf $a] }
            B { lappend list [concat $type $w $l $nf $b] }
            D { lappend list [list $type $w $l 2 $rail $rail $rail] }
        }
    }
    return $list
}
proc npair {w l nf pattern} {
    return [pair nfet_01v8_lvt $w $l $nf $pattern {fold1 inn tail} {fold2 inp tail} vss]
}
proc ppair {w l nf pattern} {
    return [pair pfet_01v8_lvt $w $l $nf $pattern {mirror inn tailp} {gaten inp tailp} vdd]
}

# n row under the channel and p row over it, each in its own tap ring; then
# Cbat and the Cc units, and a ringed group of Rz, Rbat4 to Rbat1, Rcasb and
# any extra 0p69 snakes right of the p row, all ending just over the
# channel. caps holds the width and top plate of each MIM over gaten, rcasb
# the segment length and count of its snake, and extra the nx, segment
# length and end nets of each further snake.
proc amplifier {name x inp inn out nrow prow caps lz rcasb {extra {}}} {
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
    set xc [expr {$xp1 + 2.0}]
    foreach {w plate} $caps {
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
    lassign $rcasb lcasb ncasb
    set xr [expr {$xr - 1.5 + ($ncasb - 2) * 0.415}]
    res 0p35 $xr [expr {$ye + $lcasb / 2.0 - 1.08}] $lcasb $ncasb $name.casb vdd
    set xg1 [expr {$xr + ($ncasb - 1) * 0.415 + 2.6}]
    set ytop [expr {max($ybat + 44.0, $ye + $lcasb + 2.0)}]

    # Further snakes of 0p69, each as nx, segment length and its two nets
    foreach item $extra {
        lassign $item nx l first second
        set xr [expr {$xg1 + 1.0 + ($nx - 1) * 0.585}]
        res 0p69 $xr [expr {$ye + $l / 2.0 + 0.26}] $l $nx [net $first] [net $second]
        set xg1 [expr {$xr + ($nx - 1) * 0.585 + 2.6}]
        set ytop [expr {max($ytop, $ye + $l + 3.0)}]
    }
    ring p $xg0 [expr {$top + 1.5}] $xg1 $ytop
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
    set ::amp ""
    set ::map {}
    return [list $x0 $xn1 [expr {$xg1 + 0.2}] [lindex $xs end]]
}

# Folded cascode follower: the n row under the channel, the p row over it,
# and over the p row a ringed group of bias resistors and right of it the
# PMOS pair, both dropping past the p row. The pair stands over the folding
# sources, whose few drops leave room for its own. Its bodies sit on tailp,
# so its well has its own ring tied to tailp, 2.3 um clear of the p row's
# well, and its dummies are tied to tailp too, because a dummy source on vdd
# would forward-bias the junction to its well. chains holds the resistor
# strings, each as type, nx and segment length with the nets end to end.
proc follower {name x inp inn out nrow prow pair chains} {
    set ::amp $name
    set ::map [dict create inp $inp inn $inn out $out]
    set top $::channel_top
    set yn -9.5
    set yp [expr {$top + 9.5}]
    set yw [expr {$yp + 18.5}]
    set x0 [expr {$x - 1.5}]
    set xn1 [expr {[row_end $x $nrow] + 1.5}]
    set xp1 [expr {[row_end $x $prow] + 1.5}]

    # Resistor strings, segments bridged at their lower ends
    set yg0 [expr {$top + 20.0}]
    set ye [expr {$yg0 + 4.0}]
    set yg1 $ye
    set xr [expr {$x0 + 2.6}]
    foreach chain $chains {
        lassign $chain type nx l nets
        set span [expr {($nx - 1) * ($type eq "0p35" ? 0.83 : 1.17)}]
        set y [expr {$ye + $l / 2.0 + ($type eq "0p35" ? -1.08 : 0.26)}]
        set count [expr {[llength $nets] - 1}]
        for {set k 0} {$k < $count} {incr k} {
            set first [expr {$k == 0 ? [net [lindex $nets 0]] : "-"}]
            set second [expr {$k == $count - 1 ? [net [lindex $nets end]] : "-"}]
            set ends [res $type [expr {$xr + $span / 2.0}] $y $l $nx $first $second]
            if {$k > 0} { bridge [lindex $last 2] [lindex $ends 0] $ye }
            set last $ends
            set xg1 [expr {$xr + $span + 2.6}]
            set xr [expr {$xr + $span + 2.4}]
        }
        set xr [expr {$xr + 1.0}]
        set yg1 [expr {max($yg1, $ye + $l + 3.0)}]
    }
    ring p $x0 $yg0 $xg1 $yg1
    drop vss.hi m1 [expr {$x0 + 1.0}] [expr {$x0 + 3.0}] $yg0

    # PMOS pair
    set xw [expr {$xg1 + 5.0}]
    set xw0 [expr {$xw - 1.5}]
    set xw1 [expr {[row_end $xw $pair] + 1.5}]

    # Rows last, so their drops move round the fixed drops of the resistors,
    # and the pair, whose drops have the widest choice, after the others
    mos_row $x $yp bottom $prow
    mos_row $x $yn top $nrow
    mos_row $xw $yw bottom $pair
    ring p $x0 [expr {$yn - 7.0}] $xn1 [expr {$yn + 7.0}]
    ring n $x0 [expr {$yp - 7.5}] $xp1 [expr {$yp + 7.5}]
    ring n $xw0 [expr {$yw - 7.5}] $xw1 [expr {$yw + 7.5}]

    # Ring ties
    foreach f {0.25 0.75} {
        set xt [expr {$x0 + $f * ($xn1 - $x0)}]
        drop vss m1 $xt [expr {$xt + 8.0}] [expr {$yn + 7.0}]
        set xt [expr {$x0 + $f * ($xp1 - $x0)}]
        drop vdd m1 $xt [expr {$xt + 8.0}] [expr {$yp - 7.5}]
        set xt [expr {$xw0 + $f * ($xw1 - $xw0)}]
        drop $name.tailp m1 $xt [expr {$xt + 8.0}] [expr {$yw - 7.5}]
    }
    set ::amp ""
    set ::map {}
    set xs [lsort -real [dict get $::track_x $out]]
    return [list [expr {max($xp1, $xw1)}] [lindex $xs end]]
}

# ------------------------------------------------------------------------------
# Stage-1 amplifier
# ------------------------------------------------------------------------------
lassign [amplifier s1 1.5 vreff in s1out [concat \
    [npair 10 1 6 DABBAABBAD] {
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
} {22.2 gatep 27.2 comp} 6 {45.52 2}] s1_x0 s1_xn s1_x1 s1_xout
break_pair s1out s1load [expr {$s1_xout + 1.0}] [expr {$s1_xout + 8.0}]

# vreff between vss and vss.ref over the span of its drops
set xs [lsort -real [dict get $track_x vreff]]
link vss vss.ref [expr {$s1_x0 - 1.0}] $s1_x0
dict lappend track_x vss.ref [expr {[lindex $xs end] + 2.0}]
dict lappend track_x vss [expr {[lindex $xs end] + 2.0}]

# ------------------------------------------------------------------------------
# C1 and C2 array
# ------------------------------------------------------------------------------
# A is a C1 unit (in over s1load), B a C2 unit (v2 over vss), X the Cx unit
# (v2 over cxb) and D a dummy with both plates on vss. Five plate nets meet
# in the top row, so the rows are 0.9 um further apart than the C3 array's.
set xa [expr {$s1_x1 + 16.0}]
set xb [mim_array $xa {{D D D D D D} {D A B X A D} {D B A A B D} {D D D D D D}} \
    {A {in s1load} B {v2 vss} X {v2 cxb} D {vss vss}} \
    {in 0 s1load 1 vss 2 v2 3 cxb 4} \
    {in in s1load s1load v2 v2 vss vss.hi cxb cxb} 26.2]

# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------
# R1a, R2, R1b and Rfb are segments of one width with a dummy at each end, and
# Rg follows as a snake. R1a runs from avload on the left and R1b from out on
# the right, each through its tlong section and trim to the virtual-ground
# end beside R2 in the middle. R2b and R2d stand low, so both their ends drop
# straight to the channel.
set lunit 76.76
set ybot [expr {$channel_top + 5.5}]
set ring_top [expr {$ybot + $lunit + 6.0}]
set ring_bottom [expr {$channel_top + 1.5}]
set xr0 $xb
set xs [segments [expr {$xr0 + 3.0}] $ybot $lunit {
    unit   vss     vss
    unit   -       avload
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       r1a
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    35.85  r1al    <
    9.87   s1load  r2b
    6.0    r2q     <
    41.42  -       r2e
    41.42  <       r2c
    55.0   v2      r2c
    33.5   -       r1bl
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       r1b
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    unit   -       <
    unit   <       -
    unit   out     <
    unit   avload  avneg
    unit   vss     vss
} $ring_bottom $ring_top]
link vss.mid vss [expr {$s1_x1 - 1.6}] [expr {$s1_x1 + 0.6}]
dict lappend track_x vss.mid [expr {[lindex [lsort -real [dict get $track_x in]] end] + 1.5}]
set xr [expr {[lindex $xs end] + 4.0}]
set lg 52.66
res 0p69 $xr [expr {$channel_top + 5.5 + $lg / 2.0 + 0.26}] $lg 4 avneg vref
set xr1 [expr {$xr + 4.5}]
ring p $xr0 $ring_bottom $xr1 $ring_top
drop vss.hi m1 [expr {$xr0 + 0.5}] [expr {$xr0 + 2.5}] $ring_bottom

# ------------------------------------------------------------------------------
# Switches and mode drivers
# ------------------------------------------------------------------------------
# Rows under the channel, each in its own tap ring: the drivers and the Cx
# switches under the C1/C2 array, then the R1 and R2 switches under the bank,
# ending with its ring. Each switch is a transmission gate, each driver a
# weak pull-down and two inverters. A short of a resistor section is a unit
# of 20/40 um in 10 um fingers, and two units in parallel are one device of
# twice the fingers.
set mode_n {
    {nfet_01v8     0.42 10   1 ddf3    vdd     vss}
    {nfet_01v8        1 0.15 1 ddf3_b  ddf3    vss}
    {nfet_01v8        1 0.15 1 ddf3_d  ddf3_b  vss}
    {nfet_01v8     0.42 10   1 tlong   vdd     vss}
    {nfet_01v8        1 0.15 1 tlong_b tlong   vss}
    {nfet_01v8        1 0.15 1 tlong_d tlong_b vss}
    {nfet_01v8_lvt    2 0.15 1 cxb     ddf3_b  vss}
    {nfet_01v8_lvt    2 0.15 1 cxb     ddf3_d  out}
}
set mode_p {
    {pfet_01v8_lvt    4 0.35 1 cxb     ddf3_b  out}
    {pfet_01v8_lvt    4 0.35 1 cxb     ddf3_d  vss}
    {pfet_01v8        2 0.15 1 ddf3_b  ddf3    vdd}
    {pfet_01v8        2 0.15 1 ddf3_d  ddf3_b  vdd}
    {pfet_01v8        2 0.15 1 tlong_b tlong   vdd}
    {pfet_01v8        2 0.15 1 tlong_d tlong_b vdd}
}
set bank_n {
    {nfet_01v8_lvt   10 0.15 2 r1al    tlong_b r1a}
    {nfet_01v8_lvt    2 0.15 1 r1al    ddf3_b  in}
    {nfet_01v8_lvt   10 0.15 4 r2u     tlong_b s1load}
    {nfet_01v8_lvt   10 0.15 4 r2u     ddf3_d  r2b}
    {nfet_01v8_lvt   10 0.15 4 r2s     ddf3_d  r2b}
    {nfet_01v8_lvt   10 0.15 4 r2s     tlong_d r2q}
    {nfet_01v8_lvt   10 0.15 2 r2e     tlong_d r2q}
    {nfet_01v8_lvt   10 0.15 4 r2c     tlong_b r2q}
    {nfet_01v8_lvt    2 0.15 1 r1bl    ddf3_d  in}
    {nfet_01v8_lvt   10 0.15 2 r1bl    tlong_b r1b}
}
set bank_p {
    {pfet_01v8_lvt   10 0.35 4 r1al    tlong_d r1a}
    {pfet_01v8_lvt    4 0.35 1 r1al    ddf3_d  in}
    {pfet_01v8_lvt   10 0.35 8 r2u     tlong_d s1load}
    {pfet_01v8_lvt   10 0.35 8 r2u     ddf3_b  r2b}
    {pfet_01v8_lvt   10 0.35 8 r2s     ddf3_b  r2b}
    {pfet_01v8_lvt   10 0.35 8 r2s     tlong_b r2q}
    {pfet_01v8_lvt   10 0.35 4 r2e     tlong_b r2q}
    {pfet_01v8_lvt   10 0.35 8 r2c     tlong_d r2q}
    {pfet_01v8_lvt    4 0.35 1 r1bl    ddf3_b  in}
    {pfet_01v8_lvt   10 0.35 4 r1bl    tlong_d r1b}
}
set x [expr {$xr1 - 27.0 - [row_end 0 $mode_n] - [row_end 0 $mode_p] - [row_end 0 $bank_n] - [row_end 0 $bank_p]}]
foreach {list y h type} [list $mode_n -7.5 5.0 n $mode_p -7.5 5.0 p $bank_n -9.5 7.0 n $bank_p -9.5 7.0 p] {
    set x [expr {[mos_group $x $y $h $type $list] + 7.0}]
}

# ------------------------------------------------------------------------------
# Av2 amplifier
# ------------------------------------------------------------------------------
# The Av2 reference sits in its rows beside the devices it feeds, and Rref,
# a snake of two segments (2 l + 0.99 um extracted, as for the Av3 Rref),
# ends the resistor group. Its nets take band tracks that only Av3 uses
# elsewhere.
foreach {alias key} {nbias xcn pbias vsw} {
    dict set tracks av.$alias [dict get $tracks av.$key]
}
lassign [amplifier av [expr {$xr1 + 6.0}] v2 avneg avout [concat \
    [npair 10 1.5 2 DABBAD] {
    {nfet_01v8       7 2 12 tail   nbias  vss}
    {nfet_01v8       6 2 2  nbias  nbias  vss}
    {nfet_01v8_lvt 4.2 2 2  pbias  nbias  rref}
    {nfet_01v8_lvt   6 6 2  mirror mirror vss}
    {nfet_01v8_lvt   6 6 2  gaten  mirror vss}
    {nfet_01v8    5.25 2 2  vcas   nbias  vss}
    {nfet_01v8    5.25 2 2  pref   nbias  vss}
    {nfet_01v8_lvt 7.5 1 2  out    gaten  vss}
}] [concat {
    {pfet_01v8    10.5   2 4 tailp  pbias vdd}
    {pfet_01v8    10.5   2 6 fold1  pbias vdd}
    {pfet_01v8    10.5   2 6 fold2  pbias vdd}
    {pfet_01v8_lvt  10 0.5 2 mirror vcas  fold1}
    {pfet_01v8_lvt  10 0.5 2 gaten  vcas  fold2}
    {pfet_01v8_lvt   3 0.5 2 vcas   vcas  casb}
    {pfet_01v8_lvt   5   1 1 pref   pref  vdd}
    {pfet_01v8_lvt  11   1 5 out    gatep vdd}
    {pfet_01v8     4.5   2 2 pbias  pbias vdd}
    {pfet_01v8     4.5   2 2 nbias  pbias vdd}
    {pfet_01v8    0.42   8 1 nbias  vbp   vdd}
} [ppair 10 1.5 2 DABBAD]] {22.2 gatep 30 comp 18 comp} 16 {47.19 4} {{2 24.5 rref vss.hi}}] av_x0 av_xn av_x1 av_xout
break_pair avout avload [expr {$av_xout + 1.0}] [expr {$av_xout + 8.0}]

# ------------------------------------------------------------------------------
# R3 and its switches
# ------------------------------------------------------------------------------
# R3a from avload, the tlong section R3c, R3d and R3b to v3 stand low side by
# side between dummies of their end lengths. Their ends drop to the channel,
# where the switch rows left of R3, clear of its drops, join them.
set xr0 [expr {$av_x1 + 4.0}]
set ye [expr {$channel_top + 5.5}]
set xs [segments [expr {$xr0 + 3.0}] $ye 55.5 {
    5.5    vss     vss
    5.5    r3q     avload
    55.5   r3e     r3c
    24.85  r3      <
    15.86  v3      r3
    15.86  vss     vss
} [expr {$channel_top + 1.5}] [expr {$ye + 61.5}]]
set xr1 [expr {[lindex $xs end] + 3.0}]
ring p $xr0 [expr {$channel_top + 1.5}] $xr1 [expr {$ye + 61.5}]
drop vss.hi m1 [expr {$xr0 + 0.5}] [expr {$xr0 + 2.5}] [expr {$channel_top + 1.5}]

set r3_n {
    {nfet_01v8_lvt   10 0.15 2 r3e     tlong_d r3q}
    {nfet_01v8_lvt   10 0.15 4 r3c     tlong_b r3q}
    {nfet_01v8_lvt   10 0.15 4 r3s     ddf3_d  r3c}
    {nfet_01v8_lvt   10 0.15 2 r3s     tlong_d r3}
    {nfet_01v8_lvt   10 0.15 2 v3      ddf3_d  r3}
}
set r3_p {
    {pfet_01v8_lvt   10 0.35 4 r3e     tlong_b r3q}
    {pfet_01v8_lvt   10 0.35 8 r3c     tlong_d r3q}
    {pfet_01v8_lvt   10 0.35 8 r3s     ddf3_b  r3c}
    {pfet_01v8_lvt   10 0.35 4 r3s     tlong_b r3}
    {pfet_01v8_lvt   10 0.35 4 v3      ddf3_b  r3}
}
set xp [expr {$xr0 - 2.0 - [row_end 0 $r3_n] - 7.0 - [row_end 0 $r3_p]}]
set xp1 [mos_group $xp -9.5 7.0 p $r3_p]
mos_group [expr {$xp1 + 7.0}] -9.5 7.0 n $r3_n

# ------------------------------------------------------------------------------
# C3 array
# ------------------------------------------------------------------------------
# Twelve units of v3 over vss in two rows inside a ring of dummies
set xa [expr {$xr1 + 16.0}]
set xc3 [mim_array $xa {{D D D D D D D D} {D C C C C C C D} {D C C C C C C D} {D D D D D D D D}} \
    {C {v3 vss} D {vss vss}} {v3 0 vss 1} {v3 v3 vss vss.hi} 25.3]

# ------------------------------------------------------------------------------
# Av3 amplifier
# ------------------------------------------------------------------------------
# The n row holds the tail and its switch, the NMOS pair, the PMOS-current
# sinks, the folding sinks and cascodes, and the reference. The p row holds
# the steering mirror, the folding sources and cascodes, the reference mirror
# and the cascode and switch bias. The small devices of both rows stand at
# their right ends, where fewer drops from the other rows compete with theirs,
# and the MOS capacitors of the cascode gates close each row.
set av3_nrow [concat {
    {nfet_01v8    10.25   2 20 tailn  nref   vss}
    {nfet_01v8_lvt   10 1.2 14 steer  vsw    tailn}
} [pair nfet_01v8_lvt 10 1.2 5 DABBAD {foldp inn tailn} {foldn inp tailn} vss] {
    {nfet_01v8       10   1  4 psink  psink  vss}
    {nfet_01v8     7.25   1  4 sinkn  psink  vss}
    {nfet_01v8     7.25   1  4 sinkp  psink  vss}
    {nfet_01v8      8.8   2  5 sinkn  mirror vss}
    {nfet_01v8      8.8   2  5 sinkp  mirror vss}
    {nfet_01v8_lvt   10 0.5  4 mirror vcn    sinkn}
    {nfet_01v8_lvt   10 0.5  4 out    vcn    sinkp}
    {nfet_01v8        6   2  2 nref   nref   vss}
    {nfet_01v8_lvt  4.2   2  2 pref   nref   rref}
    {nfet_01v8        3   2  2 vcp    nref   vss}
    {nfet_01v8_lvt  1.6 0.5  1 vcn    vcn    xcn}
    {nfet_01v8       10 4.5  8 vss    vcn    vss}
}]
set av3_prow {
    {pfet_01v8_lvt   11   1  5 steer  steer  vdd}
    {pfet_01v8_lvt   10   1  8 tailp  steer  vdd}
    {pfet_01v8_lvt   11   1  5 psink  steer  vdd}
    {pfet_01v8     10.5   2 14 foldn  pref   vdd}
    {pfet_01v8     10.5   2 14 foldp  pref   vdd}
    {pfet_01v8_lvt   10 0.5  4 mirror vcp    foldn}
    {pfet_01v8_lvt   10 0.5  4 out    vcp    foldp}
    {pfet_01v8      4.5   2  2 pref   pref   vdd}
    {pfet_01v8      4.5   2  2 nref   pref   vdd}
    {pfet_01v8     0.42   8  1 nref   vbp    vdd}
    {pfet_01v8        1   8  1 tailp  pref   vdd}
    {pfet_01v8      4.5   2  1 vcn    pref   vdd}
    {pfet_01v8      4.5   2  1 vsw    pref   vdd}
    {pfet_01v8_lvt  6.4 0.5  2 vcp    vcp    xcp}
    {pfet_01v8       10 4.5  8 vdd    vcp    vdd}
}

# Each snake is one schematic resistor. A snake of two segments of l extracts
# as 2 l - 4.03 um at w = 0.35 um (Rcp 86.2, Rcn 84, Rsw 119 um) and as
# 2 l + 0.99 um at w = 0.69 um (Rref 50 um).
lassign [follower av3 [expr {$xc3 + 6.0}] v3 a3fb out $av3_nrow $av3_prow \
    [pair pfet_01v8_lvt 10 0.6 10 DABBAD {sinkp inn tailp} {sinkn inp tailp} tailp] {
    {0p35 2 45.1   {vdd rcp1 rcp2 xcp}}
    {0p35 2 44     {xcn rcn1 vss.hi}}
    {0p35 2 61.5   {vsw rsw1 rsw2 rsw3 vss.hi}}
    {0p69 2 24.5   {rref vss.hi}}
}] av3_xrows av3_xout
break_pair out a3fb [expr {$av3_xout + 1.0}] [expr {$av3_xout + 8.0}]

# Co, fifteen units of out over vss inside a ring of dummies, with one more
# dummy at the end of the lower inner row
set xa [expr {$av3_xrows + 16.0}]
set av3_x1 [mim_array $xa {{D D D D D D D D D D} {D C C C C C C C C D} {D C C C C C C C D D}
    {D D D D D D D D D D}} {C {out vss} D {vss vss}} {out 0 vss 1} {out out vss vss.hi} 25.3]

# ------------------------------------------------------------------------------
# Tracks, rails and labels
# ------------------------------------------------------------------------------
foreach {x0 x1} [list [expr {$s1_x0 - 4.4}] [expr {$s1_x0 - 1.0}] \
    [expr {$av3_x1 + 0.5}] [expr {$av3_x1 + 3.0}]] {
    link vss vss.hi $x0 $x1
}
draw_tracks
rail vss 4.4
rail vdd 4.4
# Ports, and the string nodes that the switches bench probes
foreach net {in vreff vref vbn vbp vdd vss ddf3 tlong v2 v3
             r1a r1al r1b r1bl r2u r2b r2s r2q r2e r2c r3q r3e r3c r3s r3} {
    set y [dict get $tracks $net]
    set x [lindex [lsort -real [dict get $track_x $net]] 0]
    label_box $net m2 $x $y
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
cellname filepath ibas_core $out
foreach cell $devices {
    if {[cellname list filepath $cell] eq "default"} { cellname filepath $cell $out }
}
select top cell
# Magic refuses a command over 2048 characters, so the cells go in groups
set cells [concat ibas_core $devices]
for {set k 0} {$k < [llength $cells]} {incr k 40} {
    writeall force {*}[lrange $cells $k [expr {$k + 39}]]
}
gds write build/gds/ibas_core.gds
quit -noprompt
