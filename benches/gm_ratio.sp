* anitrak_gm feedforward ratio N with the local loop closed, DC
.include ../spice/anitrak_gm.spice

* supply, bias current, and the reference and cascode taps of the divider with its impedance
vsup vdd 0 {vdd}
iib vdd ibx dc 20u
rib ibx ib 50
vvref vrefx 0 {vdd*5/18}
rvref vrefx vref 18k
vvcas vcasx 0 {vdd*3/18}
rvcas vcasx vcas 13k

* S sees the input and feedback resistors of anitrak_rnet, each two bars to the 0.9 V
* common mode, and its current is sensed on each side.
vcm cm 0 0.9
vrp cm rp 0
vrn cm rn 0
xrip1 rp rip 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrip2 rip sp 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrfp1 rp rfp 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrfp2 rfp sp 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrin1 rn rin 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrin2 rin sn 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrfn1 rn rfn 0 sky130_fd_pr__res_high_po w=5.73 l=2.6
xrfn2 rfn sn 0 sky130_fd_pr__res_high_po w=5.73 l=2.6

* differential test current into S, 5 uA a side
vjp jp 0 0.9
vjn jn 0 0.9
rjp jp sp 100k
rjn jn sn 100k

* switch and integrator input standing in as 0.5 V behind 50 ohm
vsig zx 0 0.5
rzp zx zp 50
rzn zx zn 50

* track phase: the hold tie across A's outputs open
vtrkb trkbx 0 0
rtrkb trkbx trkb 50

* loops closed as at the level above
xdut vdd 0 sp sn sp sn zp zn vref vcas ib cz cz trkb anitrak_gm

* G_mfb's share is the test current less what the resistors take. The degenerated sinks
* moved by 0.02% of it in a schematic run at ss_cold, and they are left out.
.control
option num_threads=1
alter vjp dc = 1.4
alter vjn dc = 0.4
op
let fb = -((v(jp) - v(sp)) / 100k + i(vrp)) + ((v(jn) - v(sn)) / 100k + i(vrn))
let ff = (v(zp) - v(zn)) / 50
alter vjp dc = 0.4
alter vjn dc = 1.4
op
let fb = -((v(jp) - v(sp)) / 100k + i(vrp)) + ((v(jn) - v(sn)) / 100k + i(vrn))
let ff = (v(zp) - v(zn)) / 50
let fb_ua = 1e6 * (op1.fb - fb)
let ff_ua = 1e6 * (op1.ff - ff)
let n_ratio = ff_ua / fb_ua
let s_cm = (v(sp) + v(sn)) / 2
let sigma_cm = (v(zp) + v(zn)) / 2
print fb_ua ff_ua n_ratio s_cm sigma_cm
.endc
.end
