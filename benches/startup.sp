* anitrak start-up, 1 us supply ramp, then held values of a 312.5 kHz tone against the pins
.include ../spice/anitrak.spice
.include include/normal.inc
.include include/clock.inc
.include include/tone.inc
.param fin=312.5k
vsup vdd 0 pwl(0 0 1u {vdd})
iref 0 ibx dc 20u
rib ibx ibias 50
vvcm vcmx 0 dc 0.9
rvcm vcmx vcm 50
cnextp outp 0 1p
cnextn outn 0 1p
cpadp padp 0 15p
cpadn padn 0 15p

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.trk)
tran 50p 3.5u 0 100p
wrdata startup.txt v(clk) v(outp,outn) v(inp,inn) v(xdut.xcore.trk)
.endc
.end
