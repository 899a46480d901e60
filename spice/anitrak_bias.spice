* anitrak_bias
.subckt anitrak_bias vdd vss ibias vref vcas ibgm ibha ibtp ibtn

* input mirror
XMn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA from the pin at 0.2 V overdrive
XMn1 pr ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA into the pfet reference
XMp0 pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ pfet reference

* block currents
XMpg ibgm pr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA to the transconductor
XMph ibha pr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA to the hold amplifier
XMpp ibtp pr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA to the + test buffer
XMpn ibtn pr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA to the - test buffer

* 0.5 V reference and the 0.3 V cascode tap
XRt1 vdd rt1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm units, 13 over 5 gives 0.5 V at 1.8 V for 20 uA
XRt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt6 rt5 rt6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt7 rt6 rt7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt8 rt7 rt8 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt9 rt8 rt9 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt10 rt9 rt10 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt11 rt10 rt11 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt12 rt11 rt12 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRt13 rt12 vref vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRt1
XRb1 vref rb1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ same unit, the divider ratio is set by matching
XRb2 rb1 vcas vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRb1
XRb3 vcas rb3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRb1
XRb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRb1
XRb5 rb4 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ as XRb1
XMcv vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 1.7 pF filters the 18 kohm source
XMcc vdd vcas vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 1.7 pF holds the G_mff cascode gates against their drains

* wire load
Cw_pr pr vss 15f $ wire
Cw_rt1 rt1 vss 2f $ wire
Cw_rt2 rt2 vss 2f $ wire
Cw_rt3 rt3 vss 2f $ wire
Cw_rt4 rt4 vss 2f $ wire
Cw_rt5 rt5 vss 2f $ wire
Cw_rt6 rt6 vss 2f $ wire
Cw_rt7 rt7 vss 2f $ wire
Cw_rt8 rt8 vss 2f $ wire
Cw_rt9 rt9 vss 2f $ wire
Cw_rt10 rt10 vss 2f $ wire
Cw_rt11 rt11 vss 2f $ wire
Cw_rt12 rt12 vss 2f $ wire
Cw_rb1 rb1 vss 2f $ wire
Cw_vcas vcas vss 20f $ wire
Cw_rb3 rb3 vss 2f $ wire
Cw_rb4 rb4 vss 2f $ wire
.ends
