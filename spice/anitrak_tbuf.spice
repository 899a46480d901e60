* anitrak_tbuf
.subckt anitrak_tbuf vdd vss in fb out tst ib

* enable
XMI1 tstb tst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter, light load
XMI2 tstb tst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, light load
XMS1 ib tst nb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the drop near 15 mV at ss_cold, so ib stays far below vdd - 0.3 V
XMS2 nb tstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to hold nb at vss
XMS3 pb tst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to hold pb at vdd
XMS4 vcp tst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to hold vcp at vdd
XMS5 vcn tstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to hold vcn at vss
XMS7 po tst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only has to hold po at vdd
XMS6 out tstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 15 pF to 10 mV in about 120 ns at ss_hot

* bias
XMB1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 uA diode, long for mirror accuracy
XMB2 pb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMB1 feeding the pfet diode
XMB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard vt, so the pfet sources leak little with tst low
XMB4 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 uA, half of XMB1
XMB5 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode leaves about 0.4 V across XMU1 and XMU2
XMB6 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half of XMB3
XMB7 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode leaves about 0.25 V across XMD1 and XMD2
XMB8 po nb vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ 37 uA into the output source diode
XMB9 po po vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/20 of XMO2

* input pairs
XMT1 tn nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 40 uA tail
XMN1 ur in tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt carries the upper half of the range, short to keep the folding poles high
XMN2 ul fb tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to XMN1
XMT2 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 40 uA tail
XMP1 sr in tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt with well at source carries the lower half
XMP2 sl fb tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to XMP1

* folded cascode summing stage
XMU1 ul pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 50 uA, above the whole nfet tail
XMU2 ur pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to XMU1
XMK1 d1 vcp ul vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt cascode fits under vcp
XMK2 o1 vcp ur vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to XMK1
XMK3 d1 vcn sl vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ cascode, 30 to 70 uA
XMK4 o1 vcn sr vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matched to XMK3
XMD1 sl d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror sink, small for a high pole at d1
XMD2 sr d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XMD1

* output stage
XMO1 out o1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ minimum length for gm, puts the output pole near twice the unity gain
XMO2 out po vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 730 uA, enough to slew 15 pF and keep XMO1 fast

* compensation
XRZ z o1 vss sky130_fd_pr__res_high_po w=1.41 l=5 $ 1.4 kOhm, zero just above the unity gain adds 5 to 10 deg of margin
XCC z out sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF for 50 to 90 MHz unity gain, bottom plate on out

* wires
Cw_tstb tstb vss 2f $ wire
Cw_nb nb vss 10f $ wire
Cw_pb pb vss 20f $ wire
Cw_po po vss 10f $ wire
Cw_vcp vcp vss 5f $ wire
Cw_vcn vcn vss 5f $ wire
Cw_tn tn vss 5f $ wire
Cw_tp tp vss 5f $ wire
Cw_ul ul vss 5f $ wire
Cw_ur ur vss 5f $ wire
Cw_sl sl vss 5f $ wire
Cw_sr sr vss 5f $ wire
Cw_d1 d1 vss 5f $ wire
Cw_o1 o1 vss 8f $ wire
Cw_z z vss 3f $ wire
.ends anitrak_tbuf
