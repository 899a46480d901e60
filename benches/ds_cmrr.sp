* anitrak common-mode rejection, 10 mV on both inputs at 100 kHz and 9.9 MHz, 200 coherent held samples
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc

* one common-mode source with both tones, through 50 ohm to each input
vcm_low cml 0 sin(0.9 10m 100k)
vcm_high cmx cml sin(0 10m 9.9meg)
rip cmx inp 50
rin cmx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(clk) v(outp) v(outn) v(cmx)
tran 50p 10.3u 0 100p
wrdata cmrr.txt v(clk) v(outp,outn) v(cmx)
.endc
.end
