* anitrak_switch track-switch drop at the 0.5 mA slew current in track, and the hold shunt in hold
.include ../spice/anitrak_switch.spice

* supply, clock drivers and the 0.5 V reference with its divider's impedance
vsup vdd 0 {vdd}
vtrk trkx 0 {vdd}
rtrk trkx trk 50
vhld hldx 0 0
rhld hldx hld 50
vtrkb trkbx 0 0
rtrkb trkbx trkb 50
vvref vrefx 0 0.5
rvref vrefx vref 18k

* The transconductor pushes its 0.5 mA slew current into z, and x is held near 0.5 V
* through 100 ohm, so both ends of the switch sit at the operating point.
izp 0 zp dc 0.5m
izn 0 zn dc 0.5m
rzp zp 0 100k
rzn zn 0 100k
vxp xqp 0 0.45
vxn xqn 0 0.45
vmp xp xmp 0
vmn xn xmn 0
rxp xmp xqp 100
rxn xmn xqn 100

* S at its 0.9 V common mode through the resistor network's 220 ohm a side, with 0.5 mA
* driven across the shunt
vscm scm 0 0.9
rsp scm sp 220
rsn scm sn 220
isd sp sn dc 0.5m

* hold capacitors and wire
chp xp 0 5.5p
chn xn 0 5.5p
czp zp 0 15f
czn zn 0 15f

xdut vdd 0 zp zn xp xn trk hld vref sp sn trkb anitrak_switch

.control
option num_threads=1
op
let drop_p_mv = 1e3 * (v(zp) - v(xp))
let drop_n_mv = 1e3 * (v(zn) - v(xn))
let ron_p_ohm = (v(zp) - v(xp)) / i(vmp)
let ron_n_ohm = (v(zn) - v(xn)) / i(vmn)
let ron_mismatch_pct = 200 * (ron_p_ohm - ron_n_ohm) / (ron_p_ohm + ron_n_ohm)
let drop_mv = drop_p_mv
if drop_n_mv > drop_p_mv
  let drop_mv = drop_n_mv
end
print ron_p_ohm ron_n_ohm ron_mismatch_pct drop_mv
print v(sp) v(sn)

* hold: shunt closed, track switch open
alter vtrk dc = 0
alter vhld dc = {vdd}
alter vtrkb dc = {vdd}
op
let shunt_ohm = (v(sn) - v(sp)) / (0.5m - (v(sn) - v(sp)) / 440)
print shunt_ohm
.endc
.end
