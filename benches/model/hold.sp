* anitrak hold-mode error, pedestal, droop and aperture, for the model's parameters
.include ../../spice/anitrak.spice
.include ../include/fixture.inc

* 20 MHz clock through 50 ohm, first sampling edge at 25 ns
vclk clkx 0 pulse({vdd} 0 25n 200p 200p 24.8n 50n)
rclk clkx clk 50

* long holds from 275 ns to 800 ns and from 1525 ns to 2050 ns
vfrz frzx 0 pwl(0 0 280n 0 280.2n {vdd} 780n {vdd} 780.2n 0 1530n 0 1530.2n {vdd} 2030n {vdd} 2030.2n 0)
rfrz frzx freeze 50
vtst tstx 0 dc 0
rtst tstx tst 50

* Differential input at the pins, scaled at the source for the 50 ohm divider: zero, a full-scale
* 4.84375 MHz tone for two periods in the first long hold, +0.4 V and -0.4 V levels, a 10 mV/ns ramp
* across two sampling edges, a full-scale 9.84375 MHz tone for four periods in the second long hold, and
* from 2125 ns a set of ramps away from the held value in normal holds (ramps.inc).
* Each tone is stopped by a second one of opposite sign that starts a whole number of periods later.
.param k={(440+50)/440/2}
vstep stepx 0 pwl(0 0 1000n 0 1000.2n {0.4*k} 1150n {0.4*k} 1150.2n {-0.4*k}
+ 1300n {-0.4*k} 1300.2n {-0.5*k} 1400n {0.5*k} 1400.2n 0)
vlow1 lowx stepx sin(0 {0.5*k} 4.84375meg 375n)
vlow2 lowy lowx sin(0 {-0.5*k} 4.84375meg {375n + 2/4.84375meg})
vhigh1 highx lowy sin(0 {0.5*k} 9.84375meg 1575n)
vhigh2 rampx highx sin(0 {-0.5*k} 9.84375meg {1575n + 4/9.84375meg})
.include ramps.inc
vcmp cmx 0 dc 0.9
eip ipx cmx signal 0 1
ein inx cmx signal 0 -1
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
option num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 20p 3.83u 0 50p
wrdata hold.txt v(clk) v(inp,inn) v(outp,outn)
.endc
.end
