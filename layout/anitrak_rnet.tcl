# anitrak_rnet: input and feedback resistors, one interdigitated row of high-po bars

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port make $index
}

# bar k of the row, centre x in um
proc bar {k} {
    return [expr {($k - 4.5) * 6.21}]
}

# vertical metal1 strap on bar k from its end pad to y
proc stub {k y1 y2} {
    set x [bar $k]
    rect metal1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

file delete -force anitrak_rnet.mag
load anitrak_rnet
cellname delete (UNNAMED)

# row of ten bars, dummies at k = 0 and 9
# D Rip1 Rfp1 Rin1 Rfn1 Rfn2 Rin2 Rfp2 Rip2 D, so each resistor has its centroid at the middle
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xres w 5.73 l 2.6 nx 10 \
    guard 1 viagl 100 viagr 100
# The generated cell is 63.28 um by 8.42 um, and the coordinates below take its centre as origin.
select cell xres
move to -31.64um -4.21um
select clear

# midpoints, nested below the row
stub 4 -2.0 -4.8
stub 5 -2.0 -4.8
rect metal1 [expr {[bar 4] - 0.5}] -4.8 [expr {[bar 5] + 0.5}] -4.3
stub 3 -2.0 -5.7
stub 6 -2.0 -5.7
rect metal1 [expr {[bar 3] - 0.5}] -5.7 [expr {[bar 6] + 0.5}] -5.2
stub 2 -2.0 -6.6
stub 7 -2.0 -6.6
rect metal1 [expr {[bar 2] - 0.5}] -6.6 [expr {[bar 7] + 0.5}] -6.1
stub 1 -2.0 -7.5
stub 8 -2.0 -7.5
rect metal1 [expr {[bar 1] - 0.5}] -7.5 [expr {[bar 8] + 0.5}] -7.0

# driven ends and summing nodes above the row
foreach k {1 2 3 4 5 6 7 8} {
    stub $k 2.0 5.6
}
rect metal1 [expr {[bar 5] - 0.5}] 4.6 [expr {[bar 6] + 0.5}] 5.6
rect metal1 [expr {[bar 7] - 0.5}] 4.6 [expr {[bar 8] + 0.5}] 5.6

# dummies to the guard ring
foreach side {-1 1} {
    set ring [expr {$side * 31.49}]
    set edge [expr {$side * 29.5}]
    rect metal1 $ring 1.275 $edge 3.32
    rect metal1 $ring -3.32 $edge -1.275
    rect metal1 $ring -3.32 [expr {$side * 31.0}] 3.32
}

# midpoint names for probes
foreach {name track} {rfn -4.8 rin -5.7 rfp -6.6 rip -7.5} {
    box 0um [expr {$track + 0.25}]um 0um [expr {$track + 0.25}]um
    label $name c metal1
}

# ports in schematic order
pin inp 1 [expr {[bar 1] - 0.5}] 4.6 [expr {[bar 1] + 0.5}] 5.6
pin inn 2 [expr {[bar 3] - 0.5}] 4.6 [expr {[bar 3] + 0.5}] 5.6
pin outp 3 [expr {[bar 4] - 0.5}] 4.6 [expr {[bar 4] + 0.5}] 5.6
pin outn 4 [expr {[bar 2] - 0.5}] 4.6 [expr {[bar 2] + 0.5}] 5.6
pin sp 5 [expr {[bar 7] - 0.5}] 4.6 [expr {[bar 8] + 0.5}] 5.6
pin sn 6 [expr {[bar 5] - 0.5}] 4.6 [expr {[bar 6] + 0.5}] 5.6
pin vss 7 -31.49 -1.0 -31.0 1.0

select top cell
writeall force
gds write anitrak_rnet.gds
quit -noprompt
