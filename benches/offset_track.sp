* anitrak input-referred offset at the track operating point
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/static_inputs.inc

* clock held high, so the switch stays closed and every loop is in track
vclk clkx 0 dc {vdd}
rclk clkx clk 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
op
let out_zero = v(outp) - v(outn)
let in_zero = v(inp) - v(inn)

* track gain from the pins, 20 mV differential at the sources
alter vip dc = 0.91
alter vin dc = 0.89
op
let gain = (v(outp) - v(outn) - op1.out_zero)/(v(inp) - v(inn) - op1.in_zero)
let in_zero_mv = 1e3*op1.in_zero
let out_ref_mv = 1e3*op1.out_zero/gain
let offset_mv = out_ref_mv - in_zero_mv
print gain in_zero_mv out_ref_mv offset_mv
.endc
.end
