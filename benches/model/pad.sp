* anitrak test path: pad offset, gain and settling into 15 pF, for the model's parameters
.include ../../spice/anitrak.spice
.include ../include/fixture.inc
.include ../include/clock.inc

* test mode from the operating point, no long holds
vfrz frzx 0 dc 0
rfrz frzx freeze 50
vtst tstx 0 dc {vdd}
rtst tstx tst 50

* zero input, then a 0.4 V differential step at the pins at 300 ns
.param k={(440+50)/440/2}
vip ipx 0 pwl(0 0.9 300n 0.9 300.2n {0.9+0.4*k})
vin inx 0 pwl(0 0.9 300n 0.9 300.2n {0.9-0.4*k})
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
option num_threads=1
save v(outp) v(outn) v(padp) v(padn)
tran 50p 1.3u 0 200p
wrdata pad.txt v(outp,outn) v(padp,padn)
.endc
.end
