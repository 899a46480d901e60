* anitrak_rnet resistor ratios at full scale, DC
.include ../spice/anitrak_rnet.spice

* Each side is driven as in track with a full-scale input of 0.5 V differential,
* so sp and sn sit at the input common mode and every resistor carries 0.25 V.
vip ipx 0 dc 1.15
vin inx 0 dc 0.65
vop opx 0 dc 1.15
von onx 0 dc 0.65
rip ipx inp 50
rin inx inn 50
rop opx outp 50
ron onx outn 50

* wire to the transconductor gates
csp sp 0 15f
csn sn 0 15f

xdut inp inn outp outn sp sn 0 anitrak_rnet

.control
option num_threads=1
op
let r_in_p = (v(inp) - v(sp)) / ((v(ipx) - v(inp)) / 50)
let r_fb_p = (v(sp) - v(outn)) / ((v(ipx) - v(inp)) / 50)
let r_fb_n = (v(outp) - v(sn)) / ((v(opx) - v(outp)) / 50)
let r_in_n = (v(sn) - v(inn)) / ((v(opx) - v(outp)) / 50)
let ratio_p = r_fb_p / r_in_p
let ratio_n = r_fb_n / r_in_n
let err_p = 100 * abs(ratio_p - 1)
let err_n = 100 * abs(ratio_n - 1)
let ratio_err_pct = err_p
if err_n > err_p
  let ratio_err_pct = err_n
end
let mismatch_pct = 100 * (ratio_p / ratio_n - 1)
print r_in_p r_fb_p r_in_n r_fb_n ratio_p ratio_n mismatch_pct ratio_err_pct
.endc
.end
