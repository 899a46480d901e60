* inputs at their common mode through 50 ohm per side
vip ipx 0 dc 0.9
vin inx 0 dc 0.9
rip ipx inp 50
rin inx inn 50
