* anitrak_hcap side capacitance and mismatch, differential drive at 1 MHz

* transconductor side: differential source through its own resistance
vdrvp dp 0 dc 0 ac 0.5
vdrvn dn 0 dc 0 ac 0.5 180
rsrcp dp xp 1k
rsrcn dn xn 1k

xdut xp xn outp outn anitrak_hcap

* hold amplifier output and the next stage, with the current sensed on each side
vsensep outp lp 0
vsensen outn ln 0
routp lp 0 50
routn ln 0 50
cnextp lp 0 1p
cnextn ln 0 1p

.control
set num_threads=1
save v(xp) v(xn) v(outp) v(outn) i(vsensep) i(vsensen)
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cp = imag(i(vsensep)/(v(xp)-v(outp)))/omega
let cn = imag(i(vsensen)/(v(xn)-v(outn)))/omega
let cp_pf = real(cp)*1e12
let cn_pf = real(cn)*1e12
let mismatch_pct = 200*abs(cp_pf-cn_pf)/(cp_pf+cn_pf)
print cp_pf cn_pf mismatch_pct
.endc
.end
