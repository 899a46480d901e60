* anitrak
.include anitrak_core.spice

.subckt anitrak vdd vss inp inn outp outn clk freeze tst ibias vcm padp padn
Xcore vdd vss inp inn outp outn clk freeze tst ibias vcm padp padn
+ outp outn sp sn sp sn xp xn xp xn padp padn cz cz ch ch anitrak_core
.ends
