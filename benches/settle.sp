* anitrak settling, -0.5 V to +0.5 V differential step in hold, then a long track phase
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc

* three normal periods, a 75 ns hold, then 150 ns of track from 200 ns
vclk clkx 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 50n 0 50.2n {vdd} 75n {vdd} 75.2n 0 100n 0 100.2n {vdd}
+ 125n {vdd} 125.2n 0 200n 0 200.2n {vdd} 350n {vdd})
rclk clkx clk 50

* step at the source, scaled for 1 V differential at the pins
.param amp_src={0.5*(440+50)/440}
vip ipx 0 pwl(0 {0.9-amp_src/2} 150n {0.9-amp_src/2} 150.2n {0.9+amp_src/2})
vin inx 0 pwl(0 {0.9+amp_src/2} 150n {0.9+amp_src/2} 150.2n {0.9-amp_src/2})
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
save v(outp) v(outn) v(xdut.xp) v(xdut.xn)
tran 20p 350n 0 50p
let xcm = (v(xdut.xp)+v(xdut.xn))/2
wrdata settle.txt v(outp,outn) xcm
.endc
.end
