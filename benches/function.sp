* anitrak function, 64 held samples of a 312.5 kHz tone against the pins
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.include include/tone.inc
.param fin=312.5k

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.trk)
tran 50p 3.45u 0 100p
wrdata function.txt v(clk) v(outp,outn) v(inp,inn) v(xdut.xcore.trk)
.endc
.end
