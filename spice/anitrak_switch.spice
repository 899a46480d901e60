* anitrak_switch
.subckt anitrak_switch vdd vss zp zn xp xn trk hld vref sp sn trkb

* track switches
XMsp zp trk xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ under 30 mV drop at the 0.5 mA slew current at ss_hot, the worst corner
XMsn zn trk xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as XMsp

* hold steering and dummy load
XMdp zp hld dp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries the same current, its drop only shifts the dummy
XMdn zn hld dn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as XMdp
XRd dp dn vss sky130_fd_pr__res_high_po w=5.73 l=6.5 $ 440 ohm keeps Sigma within 0.12 V of X at full steer
XRcp dp vref vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm holds the dummy at vref through track, light against the CM loop
XRcn dn vref vss sky130_fd_pr__res_high_po w=0.35 l=55 $ as XRcp
XMcp vdd dp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 5.4 pF gate cap, replica of C_H on the Sigma CM loop
XMcn vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ as XMcp

* hold shunt across S, closed while the track switch is open
* It keeps S still in hold, so the R_fb current and the held output stay put while the input moves.
* A pfet beside it added a quarter of the conductance at tt for 3.6 times the gate load on trk.
XMha sp trkb sn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=84.64 ps=93.1 $ with XMhb 20 ohm at tt and 108 ohm at ss_cold, where the body effect leaves 0.1 V of drive over S
XMhb sn trkb sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=84.64 ps=93.1 $ mirror of XMha, so S+ and S- carry equal junctions
.ends
