* anitrak_gm
.subckt anitrak_gm vdd vss sp sn ssp ssn zp zn vref ib czo czi

* bias references
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA in, 0.2 V overdrive for the low-headroom sinks
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA into the pfet reference
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one tail finger, so the tails mirror it by finger count
XMb3 nbh pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA into the high-overdrive nfet reference
XMb4 nbh nbh vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 V overdrive keeps the sink noise low

* error amplifier A
XMap ya ssp ta vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ gm near 6 mS at 0.3 mA, gm R about 2.7
XMan yb ssn ta vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ as XMap
XMdp ya ya vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=4.64 as=9.28 pd=33.16 ps=66.32 $ diode load, regular vt puts y at vdd less 1.2 V, so the tail stack tracks
XMdn yb yb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=4.64 as=9.28 pd=33.16 ps=66.32 $ as XMdp
XMxp ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ cross-coupled, 0.8 of the diode, raises the differential gain to about 15
XMxn yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as XMxp
XMat ta ib vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ 0.6 mA tail, 5 um fingers as XMb0


* feedback pair G_mfb, two units a side
XMtf tfb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=32 ad=34.8 as=36.97 pd=249.3 ps=264.9 $ 0.64 mA tail, 32 fingers of XMb2
XMfp sp yb tfb tfb sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ two units, the S+ device takes the S- side of A, drain on S with no cascode
XMfn sn ya tfb tfb sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as XMfp
XMsp sp nbh vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ half the feedback tail in 16 fingers of XMb4, high overdrive for noise
XMsn sn nbh vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ as XMsp

* feedforward pair G_mff, three units a side
XMtz tff pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 nf=48 ad=52.2 as=54.37 pd=373.9 ps=389.5 $ 0.96 mA tail, 48 fingers, sets the slew current
XMzp azp yb tff tff sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ three units, N = 1.5 against XMfp
XMzn azn ya tff tff sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ as XMzp
XMczp zp vref azp azp sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 $ low Vsg puts the pair drain near S, so both pairs see one Vsd
XMczn zn vref azn azn sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 $ as XMczp
XMkp zp nbh vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=8.12 as=10.44 pd=60.06 ps=77.22 $ fixed 0.3 mA of the 0.48 mA half tail
XMkn zn nbh vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=15 ad=8.12 as=10.44 pd=60.06 ps=77.22 $ as XMkp
XMqp zp czi vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ CM-controlled 0.18 mA, enough range for the tail spread
XMqn zn czi vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ as XMqp

* Sigma common mode
XMwt1 tz1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA tail
XMwt2 tz2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA tail
XMw1 vss zp tz1 tz1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ senses Sigma+ against vref
XMw2 czo vref tz1 tz1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XMw1
XMw3 vss zn tz2 tz2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ senses Sigma- against vref
XMw4 czo vref tz2 tz2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XMw1
XMwd czo czo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, a ninth of XMqp

* wire load
Cw_pb pb vss 20f $ wire
Cw_nbh nbh vss 20f $ wire
Cw_ib ib vss 15f $ wire
Cw_ya ya vss 10f $ wire
Cw_yb yb vss 10f $ wire
Cw_ta ta vss 10f $ wire
Cw_tfb tfb vss 15f $ wire
Cw_tff tff vss 20f $ wire
Cw_azp azp vss 8f $ wire
Cw_azn azn vss 8f $ wire
Cw_tz1 tz1 vss 3f $ wire
Cw_tz2 tz2 vss 3f $ wire
.ends
