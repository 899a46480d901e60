* anitrak hold-mode feedthrough of full-scale tones at 4.84375 and 9.84375 MHz, each in a long hold
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/clock.inc

* long holds from the sampling edges at 275 ns and 1525 ns, freeze changing only while clk is low
vfrz frzx 0 pwl(0 0 280n 0 280.2n {vdd} 1330n {vdd} 1330.2n 0 1530n 0 1530.2n {vdd})
rfrz frzx freeze 50
vtst tstx 0 dc 0
rtst tstx tst 50

* Each tone starts at a zero crossing after the hold has begun and is stopped by a second one of
* opposite sign a whole number of periods later, so the track phase between the holds sees no tone.
.param k={(440+50)/440/2}
vlow1 lowx 0 sin(0 {0.5*k} 4.84375meg 300n)
vlow2 lowy lowx sin(0 {-0.5*k} 4.84375meg {300n + 5/4.84375meg})
vhigh1 highx lowy sin(0 {0.5*k} 9.84375meg 1550n)
vhigh2 signal highx sin(0 {-0.5*k} 9.84375meg {1550n + 10/9.84375meg})
vcmp cmx 0 dc 0.9
eip ipx cmx signal 0 1
ein inx cmx signal 0 -1
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
option num_threads=1
save v(freeze) v(inp) v(inn) v(outp) v(outn)
tran 50p 2.6u 0 100p
wrdata feedthrough.txt v(freeze) v(inp,inn) v(outp,outn)
.endc
.end
