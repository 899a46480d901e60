* anitrak_clkgen
.subckt anitrak_clkgen vdd vss clk freeze trk hld trkb

* input buffer
XM1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on the 50 ohm clock line
XM2 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a mid-supply threshold

* gate = clk and not freeze
XM3 gate clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down, light load
XM4 gate freeze vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM3
XM5 nor_mid freeze vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ series pair, twice an inverter pfet
XM6 gate clk_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ clock input next to the output for speed
XM7 gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, one nand input
XM8 gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet

* hld, falls only once trk is high
* The two nand gates cross-couple through the loaded outputs, so each phase
* waits for the other to be high before it falls, at every corner.
XM9 hld_x gate hld_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice an inverter nfet
XM10 hld_mid trk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM9
XM11 hld_x gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the hold edge at the clock fall
XM12 hld_x trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM11
XM13 hld_y hld_x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two into the hld driver
XM14 hld_y hld_x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice the nfet
XM15 hld hld_y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ quick hld fall keeps the track-edge overlap short
XM16 hld hld_y vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ hld rise starts the sampling-edge overlap

* trk, falls only once hld is high
XM17 trk_x gate_b trk_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice an inverter nfet
XM18 trk_mid hld vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM17
XM19 trk_x gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the track edge at the clock rise
XM20 trk_x hld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM19
XM21 trk_y trk_x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls trk_y low for the trk rise, not critical
XM22 trk_y trk_x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast rise into the driver nfet
XM23 trk trk_y vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ sampling edge under 150 ps into 0.15 pF
XM24 trk trk_y vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ quick trk rise keeps the track-edge overlap short

* trkb, one inverter after trk
* The hold shunt takes this late phase so that it closes only after the track switch has opened.
XM25 trkb trk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ drives the shunt and tie gates, about 0.19 pF with wire, edges of 88 to 181 ps over the corners
XM26 trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the nfet
* wire load
Cw_clk_b clk_b vss 3f $ wire
Cw_gate gate vss 4f $ wire
Cw_gate_b gate_b vss 3f $ wire
Cw_nor_mid nor_mid vss 2f $ wire
Cw_hld_x hld_x vss 3f $ wire
Cw_hld_mid hld_mid vss 2f $ wire
Cw_hld_y hld_y vss 3f $ wire
Cw_trk_x trk_x vss 3f $ wire
Cw_trk_mid trk_mid vss 2f $ wire
Cw_trk_y trk_y vss 4f $ wire
.ends
