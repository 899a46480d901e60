* anitrak output noise in track, .noise to 1 GHz, with C_H measured on a spare hold-capacitor pair
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
* inputs at their common mode through 50 ohm, the + side marked for .noise
vip ipx 0 dc 0.9 ac 1
vin inx 0 dc 0.9
rip ipx inp 50
rin inx inn 50
vclk clkx 0 dc {vdd}
rclk clkx clk 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

* spare hold capacitors, top plates driven, bottom plates grounded
xspare chp chn 0 0 anitrak_hcap
vch chp 0 dc 0 ac 1
vchn chn 0 dc 0

.control
noise v(outp,outn) vip dec 20 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 2 1meg 2meg
let current = imag(-i(vch))
wrdata cap.txt current
.endc
.end
