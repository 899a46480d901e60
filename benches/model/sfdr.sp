* anitrak SFDR on transistors, 4.84375 MHz full-scale tone, with the pins saved for the model's tone
.include ../../spice/anitrak.spice
.include ../include/fixture.inc
.include ../include/normal.inc
.include ../include/clock.inc
.include ../include/tone.inc
.param fin=4.84375meg

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
option num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 50p 6.8u 0 100p
wrdata sfdr.txt v(clk) v(inp,inn) v(outp,outn)
.endc
.end
