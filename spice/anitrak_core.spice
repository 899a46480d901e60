* anitrak_core
.subckt anitrak_core vdd vss inp inn outp outn clk freeze tst ibias vcm padp padn
+ rfp rfn sp sn ssp ssn xp xn xsp xsn pfp pfn czo czi cho chi

* Every feedback loop is broken here into a driving and a sensing net, which
* anitrak joins; the stability benches open one pair at a time.

Xbias vdd vss ibias vref vcas ibgm ibha ibtp ibtn anitrak_bias
Xrnet inp inn rfp rfn sp sn vss anitrak_rnet
Xgm vdd vss sp sn ssp ssn zp zn vref vcas ibgm czo czi trkb anitrak_gm
Xsw vdd vss zp zn xp xn trk hld vref sp sn trkb anitrak_switch
Xhcap xp xn outp outn anitrak_hcap
Xhamp vdd vss xsp xsn outp outn vcm ibha cho chi anitrak_hamp
Xclk vdd vss clk freeze trk hld trkb anitrak_clkgen
Xtmux vdd vss outp outn tst mp mn anitrak_tmux
Xtbp vdd vss mp pfp padp tst ibtp anitrak_tbuf
Xtbn vdd vss mn pfn padn tst ibtn anitrak_tbuf

* wire load between blocks
Cw_sp sp vss 15f $ wire
Cw_sn sn vss 15f $ wire
Cw_zp zp vss 15f $ wire
Cw_zn zn vss 15f $ wire
Cw_xp xp vss 10f $ wire
Cw_xn xn vss 10f $ wire
Cw_outp outp vss 30f $ wire
Cw_outn outn vss 30f $ wire
Cw_trk trk vss 25f $ wire
Cw_hld hld vss 20f $ wire
Cw_trkb trkb vss 35f $ wire, about 200 um to the shunt and 150 um on to the tie in the transconductor, 0.1 fF/um
Cw_mp mp vss 20f $ wire
Cw_mn mn vss 20f $ wire
Cw_padp padp vss 40f $ wire
Cw_padn padn vss 40f $ wire
Cw_vref vref vss 30f $ wire
Cw_vcas vcas vss 20f $ wire
Cw_ibgm ibgm vss 20f $ wire
Cw_ibha ibha vss 20f $ wire
Cw_ibtp ibtp vss 30f $ wire
Cw_ibtn ibtn vss 30f $ wire
.ends
