* differential tone through 50 ohm per side, 1 Vpp at the pins
.param amp_pin=0.25
.param amp_src={amp_pin*(440+50)/440}
vip ipx 0 dc 0.9 sin(0.9 {amp_src} {fin} 0 0 0)
vin inx 0 dc 0.9 sin(0.9 {-amp_src} {fin} 0 0 0)
rip ipx inp 50
rin inx inn 50
