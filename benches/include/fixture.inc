* supply, bias, reference and loads of every whole-circuit bench
vsup vdd 0 {vdd}
iref 0 ibx dc 20u
rib ibx ibias 50
vvcm vcmx 0 dc 0.9
rvcm vcmx vcm 50

* next stage and tester
cnextp outp 0 1p
cnextn outn 0 1p
cpadp padp 0 15p
cpadn padn 0 15p
