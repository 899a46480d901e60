* anitrak test mode, sequencer by d_cosim: long holds of zero input, then of a full-scale tone, read at the pads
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

* zero input for the first long hold, then the tone from 4.6 us
.param amp_src={0.25*(440+50)/440}
vip ipx 0 dc 0.9 sin(0.9 {amp_src} 4.84375meg 4.6u 0 0)
vin inx 0 dc 0.9 sin(0.9 {-amp_src} 4.84375meg 4.6u 0 0)
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk seq_freeze seq_tst ibias vcm padp padn anitrak

.control
save v(seq_freeze) v(padp) v(padn) v(outp) v(outn)
tran 50p 13.2u 0 200p
wrdata testmode.txt v(seq_freeze) v(padp,padn) v(outp,outn)
.endc
.end
