* anitrak output offset at zero input, mean of four held values
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.include include/static_inputs.inc

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(outp) v(outn)
tran 50p 0.5u 0 100p
let held = v(outp) - v(outn)
meas tran held1 find held at=349.1n
meas tran held2 find held at=399.1n
meas tran held3 find held at=449.1n
meas tran held4 find held at=499.1n
let offset_mv = 1e3*(held1+held2+held3+held4)/4
print offset_mv
.endc
.end
