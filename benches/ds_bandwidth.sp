* anitrak track-mode small-signal bandwidth, clock held high
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc

vclk clkx 0 dc {vdd}
rclk clkx clk 50

* differential AC drive through 50 ohm per side
vip ipx 0 dc 0.9 ac 0.5
vin inx 0 dc 0.9 ac 0.5 180
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
ac dec 40 100k 3g
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
let source = v(ipx) - v(inx)
let out_re = real(out)
let out_im = imag(out)
let pin_re = real(pin)
let pin_im = imag(pin)
let source_re = real(source)
let source_im = imag(source)
wrdata bandwidth.txt out_re out_im pin_re pin_im source_re source_im
.endc
.end
