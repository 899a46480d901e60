* anitrak_hamp
.subckt anitrak_hamp vdd vss xp xn outp outn vcm ib cmo cmg

* bias mirrors
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, 10 uA, long for high overdrive
XMB1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the pfet diode
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt diode, its drain sits near those of the sources

* input pair
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 $ 500 uA tail
XM1 an xp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ wide for gm and noise, well on tail removes body effect
XM2 ap xn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ matches M1

* stage one load, side p
XMSp ap ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ fixed share of the sink, high overdrive for low noise
XMCp ap cmg vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ share set by the CM loop, half the sink for range, l=1 keeps cmg fast
XMIp bp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 30 uA into the class-AB control
XMFNp bp vnf ap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating class-AB control, same as MRN
XMFPp ap vpf bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating class-AB control, same as MRP

* output stage, side p
XMNp outp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ lvt keeps its gate low, so the input pair stays saturated at ff_hot
XMPp outp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ sources 1 mA peak at 1.15 V and 1.7 V supply
XRZap ap zap vss sky130_fd_pr__res_high_po w=1.41 l=0.53 $ nulling resistor, zero past the crossover
XCCap zap outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF Miller cap
XRZbp bp zbp vss sky130_fd_pr__res_high_po w=1.41 l=0.53 $ nulling resistor, zero past the crossover
XCCbp zbp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF Miller cap

* stage one load, side n
XMSn an ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=2 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ fixed share of the sink, high overdrive for low noise
XMCn an cmg vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ share set by the CM loop, half the sink for range, l=1 keeps cmg fast
XMIn bn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 30 uA into the class-AB control
XMFNn bn vnf an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating class-AB control, same as MRN
XMFPn an vpf bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ floating class-AB control, same as MRP

* output stage, side n
XMNn outn an vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ lvt keeps its gate low, so the input pair stays saturated at ff_hot
XMPn outn bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ sources 1 mA peak at 1.15 V and 1.7 V supply
XRZan an zan vss sky130_fd_pr__res_high_po w=1.41 l=0.53 $ nulling resistor, zero past the crossover
XCCan zan outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF Miller cap
XRZbn bn zbn vss sky130_fd_pr__res_high_po w=1.41 l=0.53 $ nulling resistor, zero past the crossover
XCCbn zbn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF Miller cap

* CM load of stage one
XRMP ap am vss sky130_fd_pr__res_high_po w=0.69 l=83.69 $ 40k, senses the CM of a, loads a by little
XRMN an am vss sky130_fd_pr__res_high_po w=0.69 l=83.69 $ matches XRMP
XMLP ap am vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low CM impedance at a, so the tail's output resistance cannot close a positive CM loop through C_H in hold
XMLN an am vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MLP

* class-AB bias stacks
XMKN vnf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ 15 uA
XMRN vnf vnf nmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of MFN
XMRM nmid nmid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of MN, sets 0.32 mA quiescent
XMRQ pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of MP
XMRP vpf vpf pmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of MFP
XMKP vpf ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 15 uA

* output CM sense
XRSP outp cms vss sky130_fd_pr__res_high_po w=0.69 l=41.29 $ 20k, 2.2% of the 440 ohm load
XRSN outn cms vss sky130_fd_pr__res_high_po w=0.69 l=41.29 $ matches XRSP

* CMFB amplifier
XMCT1 cmt1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA half tail
XMCT2 cmt2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA half tail
XRCD cmt1 cmt2 vss sky130_fd_pr__res_high_po w=0.69 l=41.29 $ degeneration, cuts the CM loop gain to cross near 40 MHz
XMCS cmd1 cms cmt1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt keeps the tail in saturation at 0.9 V input
XMCR cmd2 vcm cmt2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches MCS
XMCL1 cmd1 cmd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy load, balances the drains
XMCL2 cmd2 cmd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves room for MCR
XMCM cmo cmd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 30 uA to the cmo diode
XMCD cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 30 uA, high gm puts the cmg pole past the CM crossover

* wire load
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
