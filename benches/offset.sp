* anitrak input-referred offset, four held values less the pins at their sampling edges
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.include include/static_inputs.inc

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(outp) v(outn) v(inp) v(inn)
tran 50p 0.5u 0 100p
let held = v(outp) - v(outn)
let pins = v(inp) - v(inn)
meas tran held1 find held at=349.1n
meas tran held2 find held at=399.1n
meas tran held3 find held at=449.1n
meas tran held4 find held at=499.1n

* The IP's own offset draws a differential current through the sources' 50 ohm, so the pins are not at zero.
* Each held value is referred to the pins at its sampling edge, with the track gain taken as 1 (0.9994 at tt).
meas tran pins1 find pins at=324.9n
meas tran pins2 find pins at=374.9n
meas tran pins3 find pins at=424.9n
meas tran pins4 find pins at=474.9n
let held_mv = 1e3*(held1+held2+held3+held4)/4
let pins_mv = 1e3*(pins1+pins2+pins3+pins4)/4
let offset_mv = held_mv - pins_mv
print held_mv pins_mv offset_mv
.endc
.end
