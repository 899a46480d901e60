* anitrak test mode, sequencer by d_cosim: four long holds (zero input, then -0.5, 0 and +0.5 V held while the input moves to the far end), read at the pads
.include ../spice/anitrak.spice
.include include/fixture.inc
.include include/clock.inc
.include anitrak_seq_cosim.inc

* tester: reset released at 120 ns, test_en asserted at 180 ns in a hold phase
vrst rstx 0 pwl(0 0 120n 0 120.2n {vdd})
rrst rstx seq_rst_n 50
vten tenx 0 pwl(0 0 180n 0 180.2n {vdd})
rten tenx seq_test_en 50
rseqclk clk seq_clk 50

* differential input at the pins, 0 or +-0.5 V through 50 ohm per side
* The sequencer samples the long holds at 3.475, 7.725, 11.975 and 16.225 us. The first is taken at zero
* input. In the other three the input leaves for the far end of the range 30 ns after the sampling edge,
* after the next stage would have read the held value, and stays there past the pad read 1 us later.
.param gain_src={(440+50)/440}
.param high={0.9+0.25*gain_src}
.param low={0.9-0.25*gain_src}
vip ipx 0 pwl(0 0.9 4.6u 0.9 4.65u {low} 7.755u {low} 7.805u {high} 8.8u {high} 8.825u 0.9
+ 12.005u 0.9 12.03u {high} 16.255u {high} 16.305u {low})
vin inx 0 pwl(0 0.9 4.6u 0.9 4.65u {high} 7.755u {high} 7.805u {low} 8.8u {low} 8.825u 0.9
+ 12.005u 0.9 12.03u {low} 16.255u {low} 16.305u {high})
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk seq_freeze seq_tst ibias vcm padp padn anitrak

.control
save v(clk) v(seq_freeze) v(inp) v(inn) v(padp) v(padn) v(outp) v(outn)
tran 50p 17.23u 0 500p
wrdata testmode.txt v(clk) v(seq_freeze) v(inp,inn) v(padp,padn) v(outp,outn)
.endc
.end
