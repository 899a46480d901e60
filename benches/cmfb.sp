* anitrak common-mode loops: hold amplifier outputs, and Sigma in track and hold
.include ../spice/anitrak_core.spice
.include include/fixture.inc
.include include/normal.inc
.include include/static_inputs.inc
vclk clkx 0 dc {vdd}
rclk clkx clk 50

* whole circuit with both CM loops open between control output and controlled gates
xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn
+ outp outn sp sn sp sn xp xn xp xn padp padn czo czi cho chi anitrak_core

vz czi czo dc 0 ac 0
iz 0 czi dc 0 ac 0
vh chi cho dc 0 ac 0
ih 0 chi dc 0 ac 0

* X floats in hold, so its DC level comes from 1 Gohm, which at 1 kHz is 1/30000 of C_H
vxdc xdc 0 dc 0.5
rxdp xp xdc 1g
rxdn xn xdc 1g

.control
* hold amplifier outputs
alter vh ac = 1
ac dec 40 1k 10g
let b = v(cho)
alter vh ac = 0
alter ih ac = 1
ac dec 40 1k 10g
let c = -i(vh)
alter ih ac = 0
let b_re = real(ac1.b)
let b_im = imag(ac1.b)
let c_re = real(c)
let c_im = imag(c)
wrdata hold_amp.txt b_re b_im c_re c_im

* Sigma in track
alter vz ac = 1
ac dec 40 1k 10g
let b = v(czo)
alter vz ac = 0
alter iz ac = 1
ac dec 40 1k 10g
let c = -i(vz)
alter iz ac = 0
let b_re = real(ac3.b)
let b_im = imag(ac3.b)
let c_re = real(c)
let c_im = imag(c)
wrdata sigma_track.txt b_re b_im c_re c_im

* Sigma in hold
alter vclk dc = 0
alter vz ac = 1
ac dec 40 1k 10g
let b = v(czo)
alter vz ac = 0
alter iz ac = 1
ac dec 40 1k 10g
let c = -i(vz)
let b_re = real(ac5.b)
let b_im = imag(ac5.b)
let c_re = real(c)
let c_im = imag(c)
wrdata sigma_hold.txt b_re b_im c_re c_im
.endc
.end
