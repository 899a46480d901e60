* anitrak_hamp
.subckt anitrak_hamp vdd vss xp xn outp outn vcm ib cmo cmg

* bias mirrors
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, 10 uA, long for high overdrive
XMB1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the pfet diode
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt diode, its drain sits near those of the sources
XMBD vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the sink replica
XMD vbn vbn dgr vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/27.5 of MS
XRD dgr vss vss sky130_fd_pr__res_high_po w=1.41 l=85.47 $ 27.5 times XRG

* input pair
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=325 l=1 nf=65 ad=47.85 as=47.85 pd=349.1 ps=349.1 $ 650 uA tail
* Wells are tied to vdd, not to tail. The body effect raises the tail, which keeps
* the pair saturated at ff_hot.
XM1 an xp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ wide and short for gm at low gate area
XM2 ap xn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ matches M1

* stage one load, side p
XMSp ap vbn dgp vss sky130_fd_pr__nfet_01v8 w=55 l=1 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ fixed 275 uA of the sink
XRGp dgp vss vss sky130_fd_pr__res_high_po w=5.73 l=11.53 $ 727 ohm, 0.2 V drop, quieter than the bare sink
XMCp ap cmg dcp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ about 55 uA, set by the CM loop
XRCp dcp vss vss sky130_fd_pr__res_high_po w=1.41 l=9.63 $ degeneration, lowers the noise of MC
XMIp bp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 30 uA into the class-AB control
XMFNp bp vnf ap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating class-AB control, same as MRN
XMFPp ap vpf bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating class-AB control, same as MRP

* output stage, side p
XMNp outp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ lvt keeps its gate low, so the input pair stays saturated at ff_hot
XMPp outp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5 $ sized to source 1 mA peak at 1.15 V from a 1.7 V supply
XRZap ap zap vss sky130_fd_pr__res_high_po w=1.41 l=3.35 $ zero near the crossover, its lead offsets the lag of the track loop with the switch closed
XCCap zap outp sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 750 fF Miller cap
XRZbp bp zbp vss sky130_fd_pr__res_high_po w=1.41 l=3.35 $ zero near the crossover, its lead offsets the lag of the track loop with the switch closed
XCCbp zbp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF Miller cap

* stage one load, side n
XMSn an vbn dgn vss sky130_fd_pr__nfet_01v8 w=55 l=1 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ fixed 275 uA of the sink
XRGn dgn vss vss sky130_fd_pr__res_high_po w=5.73 l=11.53 $ 727 ohm, 0.2 V drop, quieter than the bare sink
XMCn an cmg dcn vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ about 55 uA, set by the CM loop
XRCn dcn vss vss sky130_fd_pr__res_high_po w=1.41 l=9.63 $ degeneration, lowers the noise of MC
XMIn bn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 30 uA into the class-AB control
XMFNn bn vnf an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating class-AB control, same as MRN
XMFPn an vpf bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating class-AB control, same as MRP

* output stage, side n
XMNn outn an vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ lvt keeps its gate low, so the input pair stays saturated at ff_hot
XMPn outn bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5 $ sized to source 1 mA peak at 1.15 V from a 1.7 V supply
XRZan an zan vss sky130_fd_pr__res_high_po w=1.41 l=3.35 $ zero near the crossover, its lead offsets the lag of the track loop with the switch closed
XCCan zan outn sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 750 fF Miller cap
XRZbn bn zbn vss sky130_fd_pr__res_high_po w=1.41 l=3.35 $ zero near the crossover, its lead offsets the lag of the track loop with the switch closed
XCCbn zbn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF Miller cap

* CM load of stage one
XRMP ap am vss sky130_fd_pr__res_high_po w=0.69 l=83.69 $ 40k, senses the CM of a, loads a by little
XRMN an am vss sky130_fd_pr__res_high_po w=0.69 l=83.69 $ matches XRMP
XMLP ap am vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low CM impedance at a, so the tail's output resistance cannot close a positive CM loop through C_H in hold
XMLN an am vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MLP

* class-AB bias stacks
XMKN vnf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ 15 uA
XMRN vnf vnf nmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of MFN
XMRM nmid nmid vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1/16 of MN, sets 0.33 mA quiescent
XMRQ pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1/16 of MP
XMRP vpf vpf pmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of MFP
XMKP vpf ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 15 uA

* output CM sense
XRSP outp cms vss sky130_fd_pr__res_high_po w=0.69 l=41.29 $ 20k, 2.2% of the 440 ohm load
XRSN outn cms vss sky130_fd_pr__res_high_po w=0.69 l=41.29 $ matches XRSP

* CMFB amplifier
XMCT1 cmt1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA half tail
XMCT2 cmt2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA half tail
XRCD cmt1 cmt2 vss sky130_fd_pr__res_high_po w=0.69 l=2.07 $ degeneration, CM loop crosses at 20 to 52 MHz
XMCS cmd1 cms cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt keeps the tail in saturation at 0.9 V input
XMCR cmd2 vcm cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches MCS
XMCL1 cmd1 cmd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy load, balances the drains
XMCL2 cmd2 cmd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves room for MCR
XMCM cmo cmd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 30 uA to the cmo diode
XMCD cmo cmo dcd vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 30 uA, half of MC
XRCM dcd vss vss sky130_fd_pr__res_high_po w=1.41 l=20.47 $ twice XRCp, matches the MC ratio

* wire load
Cw_vbn vbn vss 5f $ wire
Cw_dgr dgr vss 3f $ wire
Cw_dgp dgp vss 5f $ wire
Cw_dgn dgn vss 5f $ wire
Cw_dcp dcp vss 3f $ wire
Cw_dcn dcn vss 3f $ wire
Cw_dcd dcd vss 3f $ wire
Cw_vbp vbp vss 10f $ wire
Cw_tail tail vss 15f $ wire
Cw_ap ap vss 10f $ wire
Cw_an an vss 10f $ wire
Cw_bp bp vss 10f $ wire
Cw_bn bn vss 10f $ wire
Cw_zap zap vss 5f $ wire
Cw_zan zan vss 5f $ wire
Cw_zbp zbp vss 5f $ wire
Cw_zbn zbn vss 5f $ wire
Cw_vnf vnf vss 5f $ wire
Cw_vpf vpf vss 5f $ wire
Cw_nmid nmid vss 3f $ wire
Cw_pmid pmid vss 3f $ wire
Cw_cms cms vss 5f $ wire
Cw_am am vss 3f $ wire
Cw_cmt1 cmt1 vss 3f $ wire
Cw_cmt2 cmt2 vss 3f $ wire
Cw_cmd1 cmd1 vss 3f $ wire
Cw_cmd2 cmd2 vss 3f $ wire
.ends anitrak_hamp
