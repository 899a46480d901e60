* anitrak supply rejection, 10 mV on vdd at 100 kHz and 9.9 MHz, 200 coherent held samples
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.include include/static_inputs.inc

* Both ripple tones ride on the fixture's supply at once, in series with it. 9.9 MHz is used rather than
* 10 MHz, which is fs/2, where a held record sees only one phase of the ripple.
vripple_low vdd_low vdd sin(0 10m 100k)
vripple_high vddr vdd_low sin(0 10m 9.9meg)

xdut vddr 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(clk) v(outp) v(outn) v(vddr)
tran 50p 10.3u 0 100p
wrdata psrr.txt v(clk) v(outp,outn) v(vddr)
.endc
.end
