* normal mode: freeze and tst held low
vfrz frzx 0 dc 0
rfrz frzx freeze 50
vtst tstx 0 dc 0
rtst tstx tst 50
