* anitrak SFDR, 2.34375 MHz full-scale tone, 128 coherent held samples
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.include include/tone.inc
.param fin=2.34375meg

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(clk) v(outp) v(outn)
tran 50p 6.8u 0 100p
wrdata sfdr_2m34.txt v(clk) v(outp,outn)
.endc
.end
