* anitrak track-loop phase margin, and the hold amplifier's loop through C_H with the switch closed and open
.include ../spice/anitrak_core.spice
.include include/fixture.inc
.include include/normal.inc
.include include/static_inputs.inc

* clock held high (track) for the first runs
vclk clkx 0 dc {vdd}
rclk clkx clk 50

* whole circuit with the track-loop and hold-amplifier breaks open
xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn
+ brfp brfn sp sn sp sn bxp bxn bxsp bxsn padp padn cz cz ch ch anitrak_core

* track loop opened at the feedback resistors, sensing side brf
vtp brfp outp dc 0 ac 0
vtn outn brfn dc 0 ac 0
itp 0 brfp dc 0 ac 0
itn brfn 0 dc 0 ac 0

* hold amplifier loop opened at its input gates, sensing side bxs
vhp bxsp bxp dc 0 ac 0
vhn bxn bxsn dc 0 ac 0
ihp 0 bxsp dc 0 ac 0
ihn bxsn 0 dc 0 ac 0

* X floats in hold, so its DC level comes from 1 Gohm to its own output and 1 Gohm to 0.1 V,
* which puts X at 0.5 V and closes the hold amplifier's loop at DC. Without the resistor to the
* output its differential output had no DC feedback and sat at a rail at some corners. At 1 kHz
* the pair is 1/17000 of C_H's admittance.
vxdc xdc 0 dc 0.1
rxdp bxp xdc 1g
rxdn bxn xdc 1g
rxfp bxp outp 1g
rxfn bxn outn 1g

* With X on 1 Gohm paths alone, the hold run's operating point also has a solution with the outputs at the
* rail, and at fs, 1.7 V, -40 C the solver fell into it through a transient operating point. Starting it
* from the track values keeps it on the working one.
.nodeset v(bxp)=0.5 v(bxn)=0.5 v(bxsp)=0.5 v(bxsn)=0.5 v(outp)=0.9 v(outn)=0.9

.control
* track loop
alter vtp ac = 0.5
alter vtn ac = 0.5
ac dec 40 1k 10g
let b = v(outp) - v(outn)
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 0.5
alter itn ac = 0.5
ac dec 40 1k 10g
let c = -i(vtp) - i(vtn)
alter itp ac = 0
alter itn ac = 0
let b_re = real(ac1.b)
let b_im = imag(ac1.b)
let c_re = real(c)
let c_im = imag(c)
wrdata track.txt b_re b_im c_re c_im

* hold amplifier loop, switch closed
alter vhp ac = 0.5
alter vhn ac = 0.5
ac dec 40 1k 10g
let b = v(bxp) - v(bxn)
alter vhp ac = 0
alter vhn ac = 0
alter ihp ac = 0.5
alter ihn ac = 0.5
ac dec 40 1k 10g
let c = -i(vhp) - i(vhn)
alter ihp ac = 0
alter ihn ac = 0
let b_re = real(ac3.b)
let b_im = imag(ac3.b)
let c_re = real(c)
let c_im = imag(c)
wrdata hamp_track.txt b_re b_im c_re c_im

* hold amplifier loop, switch open
alter vclk dc = 0
alter vhp ac = 0.5
alter vhn ac = 0.5
ac dec 40 1k 10g
let b = v(bxp) - v(bxn)
alter vhp ac = 0
alter vhn ac = 0
alter ihp ac = 0.5
alter ihn ac = 0.5
ac dec 40 1k 10g
let c = -i(vhp) - i(vhn)
let b_re = real(ac5.b)
let b_im = imag(ac5.b)
let c_re = real(c)
let c_im = imag(c)
wrdata hamp_hold.txt b_re b_im c_re c_im
.endc
.end
