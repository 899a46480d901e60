* anitrak power with a full-scale tone, normal mode with the test buffers off, then test mode
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.include include/tone.inc
.param fin=4.84375meg

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save i(vsup) v(vdd)
tran 50p 1.05u 0 100p
meas tran isup avg i(vsup) from=0.25u to=1.05u
meas tran vsupply avg v(vdd) from=0.25u to=1.05u
let power_mw = -isup*vsupply*1e3
print power_mw

* test mode: tst held high, so the test mux and buffers are on, freeze still low
alter vtst dc = vsupply
tran 50p 1.05u 0 100p
meas tran isup_test avg i(vsup) from=0.25u to=1.05u
meas tran vsupply_test avg v(vdd) from=0.25u to=1.05u
let power_test_mw = -isup_test*vsupply_test*1e3
print power_test_mw
.endc
.end
