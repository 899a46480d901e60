# anitrak_hcap: 2x4 common-centroid MIM array in a ring of dummies

# Core pattern, capm centres on a regular grid (columns 0 and 5, rows 0 and 3 are dummies)
#   row 1:  D  p1 n4 n3 p2 D
#   row 2:  D  n2 p3 p4 n1 D
# The n side is drawn as the p side turned 180 degrees about the array centre, units and
# wires alike, so both sides share one centroid and see the same parasitics.

set pitch_x 31.39
set pitch_y 32.47

file delete -force anitrak_hcap.mag
load anitrak_hcap
drc off

proc fmt {value} {
    return [format %.3fum $value]
}

proc column {index} {
    global pitch_x
    return [expr {($index - 2.5) * $pitch_x}]
}

proc row {index} {
    global pitch_y
    return [expr {(1.5 - $index) * $pitch_y}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# paint on the p side and its turned copy on the n side
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

# The generator's metal3 reaches 13.235 um from the capm centre, and 14.695 um on the
# side of its bottom-plate contact, so a turned unit is placed 1.46 um further left.
proc unit {name x y turned} {
    set left [expr {$turned ? 14.695 : 13.235}]
    box values [fmt [expr {$x - $left}]] [fmt [expr {$y - 13.235}]] \
        [fmt [expr {$x - $left}]] [fmt [expr {$y - 13.235}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 26.07 l 26.07 nx 1 ny 1
    if {$turned} {
        select cell $name
        clockwise 180
        select clear
    }
}

proc unit_pair {pname nname col rw} {
    set x [column $col]
    set y [row $rw]
    unit $pname $x $y 0
    unit $nname [expr {-$x}] [expr {-$y}] 1
}

# core units
unit_pair XCp1 XCn1 1 1
unit_pair XCp2 XCn2 4 1
unit_pair XCp3 XCn3 2 2
unit_pair XCp4 XCn4 3 2

# dummy ring, top half on outp and bottom half on outn
set dummies {{0 0} {1 0} {2 0} {3 0} {4 0} {5 0} {0 1} {5 1}}
set count 0
foreach place $dummies {
    lassign $place col rw
    incr count
    unit_pair XDp$count XDn$count $col $rw
}

# Short each dummy's top plate to its own bottom-plate contact strip, so LVS drops it.
foreach place $dummies {
    lassign $place col rw
    set x [column $col]
    set y [row $rw]
    pair metal4 [expr {$x + 12.8}] [expr {$y - 1}] [expr {$x + 14.3}] [expr {$y + 1}]
}

set x0 [column 0]
set x1 [column 1]
set x2 [column 2]
set x3 [column 3]
set x4 [column 4]
set x5 [column 5]
set y0 [row 0]
set y1 [row 1]
set y2 [row 2]
set upper [expr {($y0 + $y1) / 2}]
set top [expr {$y0 + 13.235}]

# bottom plates: dummy row bridges
for {set col 0} {$col < 5} {incr col} {
    pair metal3 [expr {[column $col] + 14}] [expr {$y0 - 1}] \
        [expr {[column [expr {$col + 1}]] - 13}] [expr {$y0 + 1}]
}

# bottom plates: p1, p2 and the side dummies up to the dummy row
foreach x [list $x0 $x1 $x4 $x5] {
    pair metal3 [expr {$x + 5.5}] [expr {$y1 + 13}] [expr {$x + 6.5}] [expr {$y0 - 13}]
}

# MIM needs 1.34 um from any capm to metal3 of another plate, so the bottom plates join
# through short bridges that merge into the plates: p3 to p4 across their gap, then p3
# to p1 around the corner of the middle channel.
pair metal3 [expr {$x2 + 14}] [expr {$y2 - 1}] [expr {$x3 - 13}] [expr {$y2 + 1}]
pair metal3 [expr {$x2 - 13.235}] [expr {$y2 + 13}] [expr {$x2 - 12.235}] 1
pair metal3 [expr {$x1 + 13.695}] 0 [expr {$x2 - 12.235}] 1
pair metal3 [expr {$x1 + 13.695}] 0 [expr {$x1 + 14.695}] [expr {$y1 - 13}]

# Top plates run on metal4 away from the other side's bottom plates. In the middle
# channel the p track keeps to the p3/p4 edge and the n track to the n3/n4 edge, and
# each ends before the other turns across, so the two never cross.
pair metal4 [expr {$x1 - 0.5}] -1.5 [expr {$x3 + 0.5}] -0.5
foreach x [list $x2 $x3] {
    pair metal4 [expr {$x - 0.5}] [expr {$y2 + 12}] [expr {$x + 0.5}] -0.5
}
pair metal4 [expr {$x1 - 0.5}] -1.5 [expr {$x1 + 0.5}] [expr {$y1 - 12}]

# top plates: upper channel from p1 to p2
pair metal4 [expr {$x1 - 0.5}] [expr {$upper - 0.5}] [expr {$x4 + 0.5}] [expr {$upper + 0.5}]
foreach x [list $x1 $x4] {
    pair metal4 [expr {$x - 0.5}] [expr {$y1 + 12}] [expr {$x + 0.5}] [expr {$upper + 0.5}]
}

# pins: top plate through the centre gap of the dummy row, bottom plate tab beside it
pair metal4 0.42 [expr {$upper - 0.5}] 1.42 [expr {$top + 1}]
pair metal3 [expr {$x2 - 0.5}] [expr {$top - 1}] [expr {$x2 + 0.5}] [expr {$top + 1}]

# ports in the schematic's order
set pins [list \
    xp metal4 0.42 $top 1.42 [expr {$top + 1}] \
    xn metal4 -1.42 [expr {-$top - 1}] -0.42 [expr {-$top}] \
    outp metal3 [expr {$x2 - 0.5}] $top [expr {$x2 + 0.5}] [expr {$top + 1}] \
    outn metal3 [expr {-$x2 - 0.5}] [expr {-$top - 1}] [expr {-$x2 + 0.5}] [expr {-$top}]]
set index 0
foreach {name layer left bottom right upper_edge} $pins {
    incr index
    box values [fmt $left] [fmt $bottom] [fmt $right] [fmt $upper_edge]
    label $name c $layer
    port make $index
}

select top cell
save anitrak_hcap
foreach child [cellname list children anitrak_hcap] {
    writeall force $child
}
gds write anitrak_hcap.gds
quit -noprompt
