# anitrak_switch: track and steering switches, dummy load, MOS capacitors and hold shunt, + half left of x = 0
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$::mirror < 0} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    if {$::flip_at ne ""} {
        lassign [list [expr {2 * $::flip_at - $y2}] [expr {2 * $::flip_at - $y1}]] y1 y2
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The generator places a new instance by its corner, not its centre, so each device is moved afterwards.
proc place {name xc yc turn args} {
    box 0 0 0 0
    magic::gencell {*}$args
    select clear
    select cell $name
    switch $turn {
        rotate {rotate 90}
        flip {sideways}
        half_turn {rotate 180}
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($xc * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($yc * 200) - ($y1 + $y2) / 2}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]}
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::port_index]
}

# placement in um
set y_cap 16.1
set y_rd -8.5
set y_rc -14.5
set x_ms 3.08
set x_md 7.64
set x_mc 20.0
set y_sh -21.5
set x_mh 5.0
set mirror 1
set flip_at {}

# devices
# The generator's w is per finger: 8 x 5 um and 2 x 5 um for the switches, 8 x 20 um for the capacitors.
foreach {side sign turn} {p -1 none n 1 flip} {
    place ms$side [expr {$sign * $x_ms}] 0 $turn \
        sky130::sky130_fd_pr__nfet_01v8 ms$side w 5 l 0.15 nf 8 viagb 100
    place md$side [expr {$sign * $x_md}] 0 $turn \
        sky130::sky130_fd_pr__nfet_01v8 md$side w 5 l 0.15 nf 2 viagb 100
    place mc$side [expr {$sign * $x_mc}] $y_cap $turn \
        sky130::sky130_fd_pr__pfet_01v8 mc$side w 20 l 4 nf 8 viagl 100 viagr 100
}
place rd 0 $y_rd rotate \
    sky130::sky130_fd_pr__res_high_po_5p73 rd w 5.73 l 6.5 viagl 100 viagr 100
place rc 0 $y_rc rotate \
    sky130::sky130_fd_pr__res_high_po_0p35 rc w 0.35 l 55 nx 2 viagl 100 viagr 100

# hold shunt, 16 x 5 um each, XMhb a half turn of XMha about the pair's centre
foreach {name sign turn} {mha -1 none mhb 1 half_turn} {
    place $name [expr {$sign * $x_mh}] $y_sh $turn \
        sky130::sky130_fd_pr__nfet_01v8_lvt $name w 5 l 0.15 nf 16 viagb 100 viagt 100
}

# One half of the wiring, drawn for the + side and mirrored for the - side. The resistor pair
# is not mirrored, so the + side takes the upper bar and the - side the lower one.
proc half {bar} {
    set y_bar [expr {$::y_rc + $bar * 0.415}]
    set xs [expr {-$::x_ms}]
    set xd [expr {-$::x_md}]
    set xc [expr {-$::x_mc}]

    # track switch gate to trk on the axis
    rect m1 [expr {$xs - 1.345}] 2.66 0.15 2.89
    rect m1 [expr {$xs - 1.825}] -2.89 0.15 -2.66
    rect m1 -0.15 -2.89 0.15 [expr {$::y_cap + 11.1}]

    # steering switch gate to the hld bus
    rect m1 -9.41 2.66 [expr {$xd + 0.385}] 2.89
    rect m1 -9.41 -2.89 [expr {$xd - 0.095}] -2.66
    rect m1 -9.41 -4.5 -9.11 2.89
    via1 -9.26 -4.3
    rect m2 -9.42 -4.5 0 -4.1

    # z strap over odd fingers, x strap over even fingers
    rect m2 -10.5 1.3 [expr {$xs + 1.44 + 0.16}] 1.7
    rect m2 -10.5 -1.7 [expr {$xs + 1.92 + 0.16}] -1.3
    foreach k {-1.44 -0.48 0.48 1.44} {via1 [expr {$xs + $k}] 1.5}
    foreach k {-1.92 -0.96 0 0.96 1.92} {via1 [expr {$xs + $k}] -1.5}
    via1 $xd 1.5

    # dummy node: steering source, capacitor gates, load resistor
    via1 [expr {$xd - 0.48}] 0
    via1 [expr {$xd + 0.48}] 0
    rect m2 -10.32 -0.2 [expr {$xd + 0.64}] 0.2
    via1 -10.16 0
    set y_gate [expr {$::y_cap - 10.435}]
    rect m1 [expr {$xc - 16.995}] $y_gate [expr {$xc + 16.995}] [expr {$y_gate + 0.23}]
    rect m1 -10.31 -12.76 -10.01 [expr {$y_gate + 0.23}]
    rect m1 -10.31 [expr {$::y_rd - 0.3}] -4.5 [expr {$::y_rd + 0.3}]

    # holding resistor, dummy node at the near end and vref at the far end
    via1 -10.16 -12.6
    rect m2 -27.91 -12.8 -10.0 -12.4
    rect m2 -27.95 $y_bar -27.55 -12.4
    via1 -27.75 $y_bar
    via1 29.25 $y_bar
    rect m2 29.05 -16.9 29.45 $y_bar
    rect m2 -29.45 -16.9 0 -16.5

    # nfet rings to the vss rail
    rect m1 [expr {$xd - 1.025}] -3.6 0 -3.17
    rect m1 -0.3 -13.3 0.3 -3.17

    # capacitor strips and rings to the vdd strap
    rect m2 -38.0 20.9 0 21.3
    for {set k 0} {$k <= 8} {incr k} {via1 [expr {$xc - 17.16 + 4.29 * $k}] 21.1}
    via1 [expr {$xc - 17.73}] 21.1
    via1 [expr {$xc + 17.73}] 21.1
}

half 1
set mirror -1
half -1
set mirror 1

# One half of the shunt's wiring, drawn for XMha and turned about the pair's centre for XMhb, so
# every strap and via on sp has its twin on sn. trkb ties the gate bars on the outer sides and
# crosses neither strap.
proc shunt {} {
    set xc [expr {-$::x_mh}]
    set yc $::y_sh

    # gate bars, outer tie
    rect m1 [expr {$xc - 4.9}] [expr {$yc + 2.66}] 0 [expr {$yc + 2.89}]
    rect m1 [expr {$xc - 4.9}] [expr {$yc - 2.89}] 0 [expr {$yc - 2.66}]
    rect m1 [expr {$xc - 4.9}] [expr {$yc - 2.89}] [expr {$xc - 4.6}] [expr {$yc + 2.89}]

    # sp strap over odd strips (XMha drain), sn strap over even strips
    rect m2 [expr {$xc - 3.52}] [expr {$yc + 0.3}] 0 [expr {$yc + 2.1}]
    rect m2 [expr {$xc - 4.0}] [expr {$yc - 2.1}] 0 [expr {$yc - 0.3}]
    for {set k 0} {$k <= 16} {incr k} {
        set sign [expr {$k % 2 ? 1 : -1}]
        foreach dy {0.6 1.2 1.8} {
            via1 [expr {$xc + ($k - 8) * 0.48}] [expr {$yc + $sign * $dy}]
        }
    }

    # ring to the vss join on the axis
    rect m1 [expr {$xc + 4.3}] [expr {$yc + 3.17}] 0 [expr {$yc + 3.4}]
    rect m1 [expr {$xc + 4.3}] [expr {$yc - 3.4}] 0 [expr {$yc - 3.17}]
}

shunt
set mirror -1
set flip_at $y_sh
shunt
set mirror 1
set flip_at {}

# shunt ring up the axis to the resistor ring
rect m1 -0.3 [expr {$y_sh + 3.17}] 0.3 -15.54

# ports, in the schematic's order
set port_index 0
pin vdd m2 -1.0 20.9 1.0 21.3
pin vss m1 -0.3 -3.6 0.3 -3.17
pin zp m2 -10.5 1.3 -10.1 1.7
pin zn m2 10.1 1.3 10.5 1.7
pin xp m2 -10.5 -1.7 -10.1 -1.3
pin xn m2 10.1 -1.7 10.5 -1.3
pin trk m1 -0.15 26.7 0.15 27.2
pin hld m2 -1.0 -4.5 1.0 -4.1
pin vref m2 -1.0 -16.9 1.0 -16.5
pin sp m2 -0.3 [expr {$y_sh + 0.3}] 0.3 [expr {$y_sh + 2.1}]
pin sn m2 -0.3 [expr {$y_sh - 2.1}] 0.3 [expr {$y_sh - 0.3}]
pin trkb m1 [expr {-$x_mh - 4.9}] [expr {$y_sh - 0.3}] [expr {-$x_mh - 4.6}] [expr {$y_sh + 0.3}]

# Extracted with its hierarchy, the block got one device's share of a net's junction area plus the
# net's whole area on another device (41.1 and 42.5 um2 on sp and sn, 27.9 drawn), so it is written flat.
select top cell
flatten anitrak_switch
load anitrak_switch
save anitrak_switch
gds write anitrak_switch.gds
quit -noprompt
