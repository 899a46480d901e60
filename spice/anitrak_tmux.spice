* anitrak_tmux
.subckt anitrak_tmux vdd vss outp outn tst mp mn

* enable
XMI1 tstb tst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, drives four small gates
XMI2 tstb tst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter

* positive side
XMN1 outp tst mp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt conducts up to about 1 V at ss_cold
XMP1 outp tstb mp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt takes over above 0.8 V, small to keep outp light
XMD1 mp tstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the buffer input at vss

* negative side
XMN2 outn tst mn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMN1
XMP2 outn tstb mn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMP1
XMD2 mn tstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMD1

* wires
Cw_tstb tstb vss 3f $ wire
Cw_mp mp vss 10f $ wire
Cw_mn mn vss 10f $ wire
.ends anitrak_tmux
