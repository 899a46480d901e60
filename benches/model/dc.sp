* anitrak static track-mode transfer, clock held in track, for the model's parameters
.include ../../spice/anitrak.spice
.include ../include/fixture.inc
.include ../include/normal.inc

vclk clkx 0 dc {vdd}
rclk clkx clk 50

* differential source about the 0.9 V common mode, 50 ohm per side
vdiff vd 0 dc 0
vcmin cmx 0 dc 0.9
eip ipx cmx vd 0 0.5
ein inx cmx vd 0 -0.5
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
option num_threads=1
dc vdiff -0.62 0.62 0.02
wrdata dc.txt v(inp,inn) v(outp,outn)
.endc
.end
