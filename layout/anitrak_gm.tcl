# anitrak_gm: transconductor core, kit devices in rows, each row over its own routing channel
snap internal
drc off

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 pad up to metal3
proc stack {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
    via2 $x $y
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square via2 $x $y 0.28
    square m3 $x $y 0.4
}

# via1 column on a source or drain strip, under a metal2 strap
proc strip_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# The generator places a new instance by its corner, not its centre, so each device is moved afterwards.
proc place {name xc yc turn args} {
    box 0 0 0 0
    magic::gencell {*}$args
    select clear
    select cell $name
    if {$turn eq "rotate"} {rotate 90}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($xc * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($yc * 200) - ($y1 + $y2) / 2}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]}
    select clear
}

# devices, w per finger, nf over all units
proc device {name model w l nf units gate source drain body} {
    set ::device($name) [list $model $w $l [expr {$nf / $units}] $gate $source $drain $body]
}

# high-po bars turned to run along x, one net per bar at the left end, vss at the right end
proc resistor {name model w l nets} {
    set ::resistor($name) [list $model $w $l $nets]
}

proc row {units} {
    lappend ::rows $units
}

#     name  model          w    l     nf units gate source drain body
device XMb0  nfet_01v8     5    0.5   2  1  ib   vss  ib   vss
device XMb1  nfet_01v8     5    0.5   2  1  ib   vss  pb   vss
device XMb2  pfet_01v8_lvt 7.5  1     1  1  pb   vdd  pb   vdd
device XMb3  pfet_01v8_lvt 7.5  1     1  1  pb   vdd  nbh  vdd
device XMb4  nfet_01v8     4    2     1  1  nbh  vss  nbh  vss
device XMb5  pfet_01v8_lvt 7.5  1     1  1  pb   vdd  nbs  vdd
device XMb6  nfet_01v8     8    2     1  1  nbs  dbs  nbs  vss
device XMap  nfet_01v8     15   0.35  10 2  ssp  ta   ya   vss
device XMan  nfet_01v8     15   0.35  10 2  ssn  ta   yb   vss
device XMdp  pfet_01v8     13   0.25  5  1  ya   vdd  ya   vdd
device XMdn  pfet_01v8     13   0.25  5  1  yb   vdd  yb   vdd
device XMxp  pfet_01v8     13   0.25  4  1  yb   vdd  ya   vdd
device XMxn  pfet_01v8     13   0.25  4  1  ya   vdd  yb   vdd
device XMyh  nfet_01v8_lvt 5    0.15  2  1  trkb yb   ya   vss
device XMat  nfet_01v8     5    0.5   104 2  ib   vss  ta   vss
device XMtf  pfet_01v8_lvt 7.5  1     32 4  pb   vdd  tfb  vdd
device XMfp  pfet_01v8_lvt 8    0.62  10 2  yb   tfb  sp   tfb
device XMfn  pfet_01v8_lvt 8    0.62  10 2  ya   tfb  sn   tfb
device XMsp  nfet_01v8     8    2     16 1  nbs  dsp  sp   vss
device XMsn  nfet_01v8     8    2     16 1  nbs  dsn  sn   vss
device XMtz  pfet_01v8_lvt 7.5  1     48 4  pb   vdd  tff  vdd
device XMzp  pfet_01v8_lvt 8    0.62  15 3  yb   tff  azp  tff
device XMzn  pfet_01v8_lvt 8    0.62  15 3  ya   tff  azn  tff
device XMczp pfet_01v8_lvt 8    0.35  30 1  vcas azp  zp   azp
device XMczn pfet_01v8_lvt 8    0.35  30 1  vcas azn  zn   azn
device XMkp  nfet_01v8     4    2     16 1  nbh  vss  zp   vss
device XMkn  nfet_01v8     4    2     16 1  nbh  vss  zn   vss
device XMqp  nfet_01v8     4    2     8  1  czi  vss  zp   vss
device XMqn  nfet_01v8     4    2     8  1  czi  vss  zn   vss
device XMwt1 pfet_01v8_lvt 7.5  1     2  1  pb   vdd  tz1  vdd
device XMwt2 pfet_01v8_lvt 7.5  1     2  1  pb   vdd  tz2  vdd
device XMw1  pfet_01v8_lvt 4    0.5   4  1  zp   tz1  vss  tz1
device XMw2  pfet_01v8_lvt 4    0.5   4  1  vref tz1  czo  tz1
device XMw3  pfet_01v8_lvt 4    0.5   4  1  zn   tz2  vss  tz2
device XMw4  pfet_01v8_lvt 4    0.5   4  1  vref tz2  czo  tz2
device XMwd  nfet_01v8     4    2     2  1  czo  vss  czo  vss

# One-finger dummies with every terminal on tff close the pair row. LVS drops them as shorted.
device XDz   pfet_01v8_lvt 8    0.62  2  2  tff  tff  tff  tff

resistor XRs  res_high_po_5p73 5.73 22.75 {dsn dsp}
resistor XRb6 res_high_po_0p35 0.35 24   {dbs}

# rows top to bottom, units left to right, mirrored right of the axis
# The tails are unit fingers of XMb2 in two rows, each symmetric about the axis. The pair row
# holds both pairs in 5-finger units with G_mfb in the middle, so both pairs share one centroid.
set rows {}
row {XMtz XMtf XMwt1 XMb3 XMb2 XMb5 XMwt2 XMtf XMtz}
row {XMdp XMxp XMtz XMtf XMyh XMtf XMtz XMxn XMdn}
row {XDz XMzn XMzp XMzp XMfp XMfn XMfn XMfp XMzn XMzn XMzp XDz}
row {XMw1 XMw2 XMczp XMczn XMw4 XMw3}
row {XMat XMap XMan XMan XMap XMat}
row {XMsp XMsn}
row {XMkp XMkn}
row {XMqp XMb0 XMb1 XMwd XMb4 XMb6 XMqn}
row {XRs XRb6}

# Every terminal rises on metal3 into the channel under its own row, where each net has one metal2
# track, so risers of different rows never meet. Nets in several channels join on metal3 spines.
set spines(left) {vss pb tff nbh ib ya sp azp zp tz1 dsp}
set spines(right) {vdd tfb nbs czo dbs yb sn azn zn tz2 dsn}

# unit geometry: finger pitch, guard ring centre lines (half width, half height), kind
proc size {name} {
    if {[info exists ::resistor($name)]} {
        lassign $::resistor($name) model w l nets
        set bars [llength $nets]
        return [list 0 [expr {$l / 2.0 + 2.645}] [expr {$bars * ($w + 0.48) / 2.0 + 0.325}] r vss]
    }
    lassign $::device($name) model w l nf gate source drain body
    set kind [string index $model 0]
    set pitch [expr {$l + 0.29}]
    set ring [expr {$kind eq "p" ? 0.83 : 0.785}]
    return [list $pitch [expr {$nf * $pitch / 2.0 + 0.57}] [expr {$w / 2.0 + $ring}] $kind $body]
}

# nets of a unit's risers, left to right
proc terminals {name mirrored} {
    if {[info exists ::resistor($name)]} {
        return [concat [lindex $::resistor($name) 3] vss]
    }
    lassign $::device($name) model w l nf gate source drain body
    set nets [list $source $gate $drain]
    if {$source ne $body} {set nets [linsert $nets 0 $body]}
    return [expr {$mirrored ? [lreverse $nets] : $nets}]
}

proc track_width {net} {
    return [expr {$net in {vdd vss} ? 0.8 : 0.4}]
}

proc spine_width {net} {
    return [expr {$net in {vdd vss} ? 1.2 : 0.5}]
}

# a metal3 riser from y down to its net's track in the channel under the row
proc riser {row net x y} {
    set track $::track($row/$net)
    rect m3 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $y
    via2 $x $track
    lappend ::reach($row/$net) $x
}

# metal2 strap across a unit, on the strips at xs, with its riser at xr
proc strap {row net xs xr y1 y2} {
    foreach x $xs {
        strip_via $x [expr {$y1 + 0.04}] [expr {$y2 - 0.04}]
    }
    set all [concat $xs $xr]
    rect m2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] $y1 \
        [expr {[tcl::mathfunc::max {*}$all] + 0.2}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via2 $xr $y
    riser $row $net $xr $y
}

# one MOS unit: source strap below, drain strap above, gate bar under the fingers
proc mos {row instance name xc yc mirrored} {
    lassign $::device($name) model w l nf gate source drain body
    lassign [size $name] pitch hx hy kind
    # Metal on the ring sides and on its bottom meet badly at the corners, so only one is asked for.
    set ring {viagl 100 viagr 100}
    if {$source ne $body} {set ring {viagb 100}}
    place $instance $xc $yc none sky130::sky130_fd_pr__$model $instance w $w l $l nf $nf {*}$ring

    # riser slots, 0.9 um apart
    set order {S G D}
    if {$source ne $body} {set order {B S G D}}
    # The hold tie's gate riser goes outside its body riser, which shields ya and yb from the trkb edge.
    if {$gate eq "trkb"} {set order {G B S D}}
    if {$mirrored} {set order [lreverse $order]}
    set count [llength $order]
    foreach term $order {
        set at($term) [expr {$xc + ([lsearch $order $term] - ($count - 1) / 2.0) * 0.9}]
    }

    # strips, sources from the outer edge, and the ring where the body is the source
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        if {($mirrored ? $nf - $k : $k) % 2 == 0} {lappend sources $x} else {lappend drains $x}
    }
    if {$source eq $body} {
        lappend sources [expr {$xc - $hx}] [expr {$xc + $hx}]
    }
    strap $row $source $sources $at(S) [expr {$yc - $w / 2.0 + 0.15}] [expr {$yc - 0.15}]
    strap $row $drain $drains $at(D) [expr {$yc + 0.15}] [expr {$yc + $w / 2.0 - 0.15}]

    # Bars join the gate pads at both ends, which alone are under the metal1 area rule at short l.
    # A unit narrower than its riser slots has its bars stretched out to the gate slot.
    # Under l = 0.26 um the generator alternates the contacts, so the top bar gets a via as well.
    set edge [expr {$kind eq "p" ? 0.32 : 0.275}]
    set reach [expr {max($nf * $pitch / 2.0 - 0.165, abs($at(G) - $xc) + 0.16)}]
    foreach side {-1 1} {
        set y [expr {$yc + $side * ($w / 2.0 + $edge)}]
        rect m1 [expr {$xc - $reach}] [expr {$y - 0.115}] [expr {$xc + $reach}] [expr {$y + 0.115}]
    }
    set sides [expr {$l < 0.26 ? {-1 1} : {-1}}]
    foreach side $sides {
        stack $at(G) [expr {$yc + $side * ($w / 2.0 + 0.32)}]
    }
    riser $row $gate $at(G) [expr {$yc + [lindex $sides end] * ($w / 2.0 + 0.32)}]

    if {$source ne $body} {
        stack $at(B) [expr {$yc - $hy}]
        riser $row $body $at(B) [expr {$yc - $hy}]
    }
}

# one resistor unit, turned, with the far heads and the guard ring on vss
proc res {row instance name xc yc} {
    lassign $::resistor($name) model w l nets
    lassign [size $name] pitch hx hy
    set bars [llength $nets]
    set bar_pitch [expr {$w + 0.48}]
    place $instance $xc $yc rotate sky130::sky130_fd_pr__$model $instance w $w l $l nx $bars viagr 100

    set head [expr {$l / 2.0 + 1.0}]
    set spread [expr {($bars - 1) * $bar_pitch / 2.0 + max($w / 2.0 - 0.1, 0.15)}]
    rect m1 [expr {$xc + $head - 0.8}] [expr {$yc - $spread}] [expr {$xc + $hx}] [expr {$yc + $spread}]
    stack [expr {$xc + $head}] $yc
    riser $row vss [expr {$xc + $head}] $yc

    for {set i 0} {$i < $bars} {incr i} {
        set offset [expr {$i - ($bars - 1) / 2.0}]
        set x [expr {$xc - $head + $offset * 0.9}]
        set y [expr {$yc + $offset * $bar_pitch}]
        stack $x $y
        riser $row [lindex $nets $i] $x $y
    }
}

# horizontal placement, centred on the axis
set half_width 0
for {set index 0} {$index < [llength $rows]} {incr index} {
    set previous {}
    set x 0
    set centres {}
    foreach name [lindex $rows $index] {
        lassign [size $name] pitch hx hy kind body
        if {$previous ne ""} {
            lassign $previous last_kind last_body
            set same [expr {$kind eq $last_kind && ($kind ne "p" || $body eq $last_body)}]
            set x [expr {$x + ($same ? 0.8 : 2.4)}]
        }
        lappend centres [expr {$x + $hx}]
        set x [expr {$x + 2 * $hx}]
        set previous [list $kind $body]
    }
    set shift [expr {round($x * 100) / 200.0}]
    set xs($index) {}
    foreach centre $centres {
        lappend xs($index) [expr {$centre - $shift}]
    }
    set half_width [expr {max($half_width, $x / 2.0)}]
}

# vertical placement, each row's channel below it, one track per net
set top 0
for {set index 0} {$index < [llength $rows]} {incr index} {
    set height 0
    set nets {}
    foreach name [lindex $rows $index] x $xs($index) {
        lassign [size $name] pitch hx hy
        set height [expr {max($height, 2 * $hy)}]
        foreach net [terminals $name [expr {$x > 0.001}]] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set bottom($index) [expr {$top - $height - 0.8}]
    set y [expr {$bottom($index) - 0.5}]
    foreach net $nets {
        set width [track_width $net]
        set track($index/$net) [expr {$y - $width / 2.0}]
        set y [expr {$y - $width - 0.4}]
    }
    set top [expr {$y - 0.1}]
}

# devices
for {set index 0} {$index < [llength $rows]} {incr index} {
    foreach name [lindex $rows $index] x $xs($index) {
        lassign [size $name] pitch hx hy
        set y [expr {$bottom($index) + 0.4 + $hy}]
        set instance ${name}_[incr copies($name)]
        if {[info exists resistor($name)]} {
            res $index $instance $name $x $y
        } else {
            mos $index $instance $name $x $y [expr {$x > 0.001}]
        }
    }
}

# n-wells, one per run of pfets on the same body
for {set index 0} {$index < [llength $rows]} {incr index} {
    set run {}
    foreach name [concat [lindex $rows $index] end] x [concat $xs($index) 0] {
        set body {}
        if {$name ne "end"} {
            lassign [size $name] pitch hx hy kind body
            if {$kind ne "p"} {set body {}}
        }
        if {$run ne "" && $body ne [lindex $run 0]} {
            lassign $run net x1 x2 y2
            rect nwell $x1 [expr {$bottom($index) + 0.135}] $x2 $y2
            set run {}
        }
        if {$body eq ""} continue
        set y [expr {$bottom($index) + 0.4 + 2 * $hy + 0.265}]
        if {$run eq ""} {
            set run [list $body [expr {$x - $hx - 0.265}] [expr {$x + $hx + 0.265}] $y]
        } else {
            lassign $run net x1 x2 y2
            set run [list $body $x1 [expr {$x + $hx + 0.265}] [expr {max($y, $y2)}]]
        }
    }
}

# spines beside the rows
foreach side {left right} sign {-1 1} {
    set x [expr {$half_width + 1.5}]
    foreach net $spines($side) {
        set width [spine_width $net]
        set spine($net) [expr {$sign * ($x + $width / 2.0)}]
        set x [expr {$x + $width + 0.6}]
    }
}

# tracks, each out to its spine
foreach key [array names reach] {
    lassign [split $key /] index net
    set ends $reach($key)
    if {[info exists spine($net)]} {lappend ends $spine($net)}
    set half [expr {[track_width $net] / 2.0}]
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.7}] [expr {$track($key) - $half}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.7}] [expr {$track($key) + $half}]
    lappend levels($net) $track($key)
}

foreach net [array names levels] {
    if {[llength $levels($net)] > 1 && ![info exists spine($net)]} {
        error "$net has tracks in several channels and no spine"
    }
}

foreach net [array names spine] {
    set x $spine($net)
    set half [expr {[spine_width $net] / 2.0}]
    set top [tcl::mathfunc::max {*}$levels($net)]
    set low [tcl::mathfunc::min {*}$levels($net)]
    rect m3 [expr {$x - $half}] [expr {$low - 0.5}] [expr {$x + $half}] [expr {$top + 0.5}]
    set cut [expr {min(2 * $half, [track_width $net]) - 0.12}]
    foreach y $levels($net) {
        square via2 $x $y $cut
    }
}

# ports, in the schematic's order
set index 0
foreach net {vdd vss sp sn ssp ssn zp zn vref vcas ib czo czi trkb} {
    if {[info exists spine($net)]} {
        set x $spine($net)
        set y [expr {[tcl::mathfunc::max {*}$levels($net)] + 0.25}]
        set layer m3
    } else {
        set key [lindex [array names reach */$net] 0]
        set x [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.1}]
        set y $track($key)
        set layer m2
    }
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make [incr index]
}

select top cell
save anitrak_gm
gds write anitrak_gm.gds
quit -noprompt
