* anitrak_gm
.subckt anitrak_gm vdd vss sp sn ssp ssn zp zn vref vcas ib czo czi trkb

* bias references
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA in, 0.2 V overdrive for the low-headroom sinks
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA into the pfet reference
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one tail finger, so the tails mirror it by finger count
XMb3 nbh pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA into the high-overdrive nfet reference
XMb4 nbh nbh vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 V overdrive keeps the sink noise low
XMb5 nbs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 20 uA into the degenerated S sink reference
XMb6 nbs nbs dbs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/16 of XMsp
XRb6 dbs vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 18 times XRsp, 0.49 V against the sinks' 0.48 V at tt

* error amplifier A
XMap ya ssp ta vss sky130_fd_pr__nfet_01v8 w=150 l=0.35 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ regular vt, whose threshold matches 0.6 times as well as the lvt device at this area
XMan yb ssn ta vss sky130_fd_pr__nfet_01v8 w=150 l=0.35 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ as XMap
XMdp ya ya vdd vdd sky130_fd_pr__pfet_01v8 w=65 l=0.25 nf=5 ad=11.31 as=11.31 pd=79.74 ps=79.74 $ diode load, regular vt puts y near vdd less 1.15 V, so the tail stack tracks, short for y headroom at ss_cold
XMdn yb yb vdd vdd sky130_fd_pr__pfet_01v8 w=65 l=0.25 nf=5 ad=11.31 as=11.31 pd=79.74 ps=79.74 $ as XMdp
XMxp ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.25 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ cross-coupled, 0.8 of the diode, raises the differential gain to about 15
XMxn yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.25 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ as XMxp
XMat ta ib vss vss sky130_fd_pr__nfet_01v8 w=520 l=0.5 nf=104 ad=75.4 as=78.3 pd=550.16 ps=571.32 $ 1.04 mA tail, 5 um fingers as XMb0
* A's outputs tied in hold
* With S shunted, A still saturated on the few tens of mV left across S, and leaving that state cost the
* 1 V step 4 ns at ss_hot. Balanced, G_mfb and G_mff start each track phase from rest.
XMyh ya trkb yb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ sized by runs: the 1 V step settled in 16.4 ns at ss_hot with it, extracted; y sits 0.49 to 1.07 V over the corners, so it has 87 ohm cold and up to 900 ohm at fs 125 C, and A's gain in hold is 0.25 to 1.6 against 13 to 21 in track


* feedback pair G_mfb, two units a side
* G_mfb's gm times R_fb is the gain from either pair's threshold mismatch to the output, so both tails
* run at 0.8 of their slew sizing and A takes the current they gave up, which keeps the local loop fast.
XMtf tfb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=32 ad=34.8 as=43.5 pd=249.28 ps=311.6 $ 0.64 mA tail, 32 fingers of XMb2, set by G_mff's through N
XMfp sp yb tfb tfb sky130_fd_pr__pfet_01v8_lvt w=80 l=0.62 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 0.62 um for matching, two units, the S+ device takes the S- side of A, drain on S with no cascode
XMfn sn ya tfb tfb sky130_fd_pr__pfet_01v8_lvt w=80 l=0.62 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ as XMfp
XMsp sp nbs dsp vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ half the feedback tail, 16 times XMb6
XMsn sn nbs dsn vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ as XMsp
XRsp dsp vss vss sky130_fd_pr__res_high_po w=5.73 l=22.75 $ about 1.4 kohm, 0.48 V of the 0.88 V at S at tt, quieter than the bare sink
XRsn dsn vss vss sky130_fd_pr__res_high_po w=5.73 l=22.75 $ as XRsp

* feedforward pair G_mff, three units a side
XMtz tff pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 nf=48 ad=52.2 as=60.9 pd=373.92 ps=436.24 $ 0.96 mA tail, 48 fingers, sets the slew current
XMzp azp yb tff tff sky130_fd_pr__pfet_01v8_lvt w=120 l=0.62 nf=15 ad=16.24 as=20.88 pd=116.1 ps=149.2 $ three units, N = 1.5 against XMfp
XMzn azn ya tff tff sky130_fd_pr__pfet_01v8_lvt w=120 l=0.62 nf=15 ad=16.24 as=20.88 pd=116.1 ps=149.2 $ as XMzp
XMczp zp vcas azp azp sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3 $ gate at 0.3 V puts the pair drain near S, so both pairs see one Vsd
XMczn zn vcas azn azn sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3 $ as XMczp
XMkp zp nbh vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ fixed 0.32 mA of the 0.48 mA half tail
XMkn zn nbh vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ as XMkp
XMqp zp czi vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ CM-controlled 0.16 mA, enough range for the tail spread
XMqn zn czi vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as XMqp

* Sigma common mode
XMwt1 tz1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 40 uA tail
XMwt2 tz2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 40 uA tail
XMw1 vss zp tz1 tz1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ senses Sigma+ against vref
XMw2 czo vref tz1 tz1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XMw1
XMw3 vss zn tz2 tz2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ senses Sigma- against vref
XMw4 czo vref tz2 tz2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XMw1
XMwd czo czo vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA, XMqp mirrors 4 times, up to 0.32 mA
.ends
