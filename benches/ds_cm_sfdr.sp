* anitrak SFDR at 4.84375 MHz against the input common mode, 128 coherent held samples
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/clock.inc
.param fin=4.84375meg
.param incm=0.9

* the sfdr deck's tone, 1 Vpp at the pins, on a common mode of incm
.param amp_pin=0.25
.param amp_src={amp_pin*(440+50)/440}
vip ipx 0 dc {incm} sin({incm} {amp_src} {fin} 0 0 0)
vin inx 0 dc {incm} sin({incm} {-amp_src} {fin} 0 0 0)
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(clk) v(outp) v(outn)
tran 50p 6.8u 0 100p
wrdata cm_sfdr.txt v(clk) v(outp,outn)
.endc
.end
