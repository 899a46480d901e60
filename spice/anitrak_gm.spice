* anitrak_gm
.subckt anitrak_gm vdd vss sp sn ssp ssn zp zn vref vcas ib czo czi trkb

* bias references
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA in, 0.2 V overdrive for the low-headroom sinks
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA into the pfet reference
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one tail finger, so the tails mirror it by finger count
XMb3 nbh pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA into the high-overdrive nfet reference
XMb4 nbh nbh vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 V overdrive keeps the sink noise low
XMb5 nbs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA into the degenerated S sink reference
XMb6 nbs nbs dbs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/20 of XMsp
XRb6 dbs vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 20 times XRsp, 0.49 V against the sinks' 0.48 V at tt

* error amplifier A
XMap ya ssp ta vss sky130_fd_pr__nfet_01v8 w=150 l=0.35 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ regular vt, whose threshold matches 0.6 times as well as the lvt device at this area
XMan yb ssn ta vss sky130_fd_pr__nfet_01v8 w=150 l=0.35 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ as XMap
XMdp ya ya vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=5 ad=4.64 as=9.28 pd=33.16 ps=66.32 $ diode load, regular vt puts y near vdd less 1.15 V, so the tail stack tracks, short for y headroom at ss_cold
XMdn yb yb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=5 ad=4.64 as=9.28 pd=33.16 ps=66.32 $ as XMdp
XMxp ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ cross-coupled, 0.8 of the diode, raises the differential gain to about 15
XMxn yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as XMxp
XMat ta ib vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.2 $ 0.64 mA tail, 5 um fingers as XMb0
* A's outputs tied in hold
* With S shunted, A still saturated on the few tens of mV left across S, and leaving that state cost the
* 1 V step 4 ns at ss_hot. Balanced, G_mfb and G_mff start each track phase from rest.
XMyh ya trkb yb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ sized by runs: the 1 V step settled in 16.4 ns at ss_hot with it, extracted; y sits 0.49 to 1.07 V over the corners, so it has 87 ohm cold and up to 900 ohm at fs 125 C, and A's gain in hold is 0.25 to 1.6 against 13 to 21 in track


* feedback pair G_mfb, two units a side
XMtf tfb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2 $ 0.8 mA tail, 40 fingers of XMb2, covers the S current through a 25 ns hold
XMfp sp yb tfb tfb sky130_fd_pr__pfet_01v8_lvt w=80 l=0.55 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 0.55 um for matching, two units, the S+ device takes the S- side of A, drain on S with no cascode
XMfn sn ya tfb tfb sky130_fd_pr__pfet_01v8_lvt w=80 l=0.55 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ as XMfp
XMsp sp nbs dsp vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=20 ad=23.2 as=25.52 pd=171.6 ps=188.8 $ half the feedback tail, 20 times XMb6
XMsn sn nbs dsn vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=20 ad=23.2 as=25.52 pd=171.6 ps=188.8 $ as XMsp
XRsp dsp vss vss sky130_fd_pr__res_high_po w=5.73 l=18.2 $ about 1.2 kohm, 0.48 V of the 0.88 V at S at tt, quieter than the bare sink
XRsn dsn vss vss sky130_fd_pr__res_high_po w=5.73 l=18.2 $ as XRsp

* feedforward pair G_mff, three units a side
XMtz tff pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=1 nf=60 ad=65.25 as=67.42 pd=467.4 ps=483 $ 1.2 mA tail, 60 fingers, sets the slew current
XMzp azp yb tff tff sky130_fd_pr__pfet_01v8_lvt w=120 l=0.55 nf=15 ad=16.24 as=20.88 pd=116.1 ps=149.2 $ three units, N = 1.5 against XMfp
XMzn azn ya tff tff sky130_fd_pr__pfet_01v8_lvt w=120 l=0.55 nf=15 ad=16.24 as=20.88 pd=116.1 ps=149.2 $ as XMzp
XMczp zp vcas azp azp sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3 $ gate at 0.3 V puts the pair drain near S, so both pairs see one Vsd
XMczn zn vcas azn azn sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3 $ as XMczp
XMkp zp nbh vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ fixed 0.4 mA of the 0.6 mA half tail
XMkn zn nbh vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ as XMkp
XMqp zp czi vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ CM-controlled 0.2 mA, enough range for the tail spread
XMqn zn czi vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ as XMqp

* Sigma common mode
XMwt1 tz1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 40 uA tail
XMwt2 tz2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 40 uA tail
XMw1 vss zp tz1 tz1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ senses Sigma+ against vref
XMw2 czo vref tz1 tz1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XMw1
XMw3 vss zn tz2 tz2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ senses Sigma- against vref
XMw4 czo vref tz2 tz2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XMw1
XMwd czo czo vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA, XMqp mirrors 5 times, up to 0.4 mA
.ends
