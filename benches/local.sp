* anitrak local summing-node loop phase margin, in track
.include ../spice/anitrak_core.spice
.include include/fixture.inc
.include include/normal.inc
.include include/static_inputs.inc
vclk clkx 0 dc {vdd}
rclk clkx clk 50

* whole circuit with the local loop open between S and the error amplifier's gates
xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn
+ outp outn sp sn bssp bssn xp xn xp xn padp padn cz cz ch ch anitrak_core

vlp bssp sp dc 0 ac 0
vln sn bssn dc 0 ac 0
ilp 0 bssp dc 0 ac 0
iln bssn 0 dc 0 ac 0

.control
alter vlp ac = 0.5
alter vln ac = 0.5
ac dec 40 1k 10g
let b = v(sp) - v(sn)
alter vlp ac = 0
alter vln ac = 0
alter ilp ac = 0.5
alter iln ac = 0.5
ac dec 40 1k 10g
let c = -i(vlp) - i(vln)
let b_re = real(ac1.b)
let b_im = imag(ac1.b)
let c_re = real(c)
let c_im = imag(c)
wrdata local.txt b_re b_im c_re c_im
.endc
.end
