* anitrak full-power bandwidth, 1 Vpp differential tones with the clock held high
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/normal.inc
.include include/tone.inc
.param fin=2meg

vclk clkx 0 dc {vdd}
rclk clkx clk 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

* Each tone runs 100 ns for the loop to settle from the operating point, then the two periods that are read.
.control
save v(outp) v(outn) v(inp) v(inn)
foreach frequency 2e6 20e6 40e6 60e6 80e6 100e6 120e6 150e6 200e6
  alterparam fin = $frequency
  reset
  let stop = 100e-9 + 2 / $frequency
  let most = 0.005 / $frequency
  tran 10p $&stop 0 $&most
  wrdata fpbw_{$frequency}.txt v(outp,outn) v(inp,inn)
end
.endc
.end
