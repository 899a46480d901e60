* anitrak test buffer phase margin, unity gain into the 15 pF pad, both sides
.include ../spice/anitrak_core.spice
.include include/fixture.inc
.include include/static_inputs.inc
vclk clkx 0 dc {vdd}
rclk clkx clk 50
vfrz frzx 0 dc 0
rfrz frzx freeze 50
vtst tstx 0 dc {vdd}
rtst tstx tst 50

* whole circuit in test mode with both buffers open between pad and sense
xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn
+ outp outn sp sn sp sn xp xn xp xn bpfp bpfn cz cz ch ch anitrak_core

vbp bpfp padp dc 0 ac 0
ibp 0 bpfp dc 0 ac 0
vbn bpfn padn dc 0 ac 0
ibn 0 bpfn dc 0 ac 0

.control
alter vbp ac = 1
ac dec 40 1k 10g
let b = v(padp)
alter vbp ac = 0
alter ibp ac = 1
ac dec 40 1k 10g
let c = -i(vbp)
alter ibp ac = 0
let b_re = real(ac1.b)
let b_im = imag(ac1.b)
let c_re = real(c)
let c_im = imag(c)
wrdata pad_p.txt b_re b_im c_re c_im

alter vbn ac = 1
ac dec 40 1k 10g
let b = v(padn)
alter vbn ac = 0
alter ibn ac = 1
ac dec 40 1k 10g
let c = -i(vbn)
let b_re = real(ac3.b)
let b_im = imag(ac3.b)
let c_re = real(c)
let c_im = imag(c)
wrdata pad_n.txt b_re b_im c_re c_im
.endc
.end
