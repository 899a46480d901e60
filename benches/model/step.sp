* anitrak settling residue after input steps and sampling delay on ramps, for the model's parameters
.include ../../spice/anitrak.spice
.include ../include/fixture.inc
.include ../include/clock.inc

vfrz frzx 0 dc 0
rfrz frzx freeze 50
vtst tstx 0 dc 0
rtst tstx tst 50

* Differential levels at the pins, each held for two periods: the first sample after a change shows the
* residue and the second the settled value. Every change lands in hold, 0.5 ns before the track edge
* and after the next stage's read, so the loop takes the whole step at the track edge.
* From 1700 ns, ramps of 10 mV/ns each way through -0.4, -0.2, 0, 0.2 and 0.4 V at the second sampling
* edge of a 100 ns slot give the sampling delay against level. Each ramp starts 16 ns before its edge,
* so the loop's lag has settled, and stops 3 ns after it, so the held value takes little feedthrough.
.param k={(440+50)/440/2}
vstep signal 0 pwl(0 0 99.5n {0.0*k} 99.7n {-0.1*k} 199.5n {-0.1*k} 199.7n {0.1*k} 299.5n {0.1*k}
+ 299.7n {-0.2*k} 399.5n {-0.2*k} 399.7n {0.2*k} 499.5n {0.2*k} 499.7n {-0.3*k} 599.5n {-0.3*k}
+ 599.7n {0.3*k} 699.5n {0.3*k} 699.7n {-0.4*k} 799.5n {-0.4*k} 799.7n {0.4*k} 899.5n {0.4*k}
+ 899.7n {-0.5*k} 999.5n {-0.5*k} 999.7n {0.5*k} 1099.5n {0.5*k} 1099.7n {-0.5*k} 1199.5n {-0.5*k}
+ 1199.7n {0.4*k} 1299.5n {0.4*k} 1299.7n {-0.3*k} 1399.5n {-0.3*k} 1399.7n {0.2*k} 1499.5n {0.2*k}
+ 1499.7n {-0.1*k} 1599.5n {-0.1*k} 1599.7n {0.0*k} 1699.5n {0.00*k} 1699.7n {-0.56*k}
+ 1759.1n {-0.56*k} 1778.1n {-0.37*k} 1799.5n {-0.37*k} 1799.7n {-0.24*k} 1859.1n {-0.24*k}
+ 1878.1n {-0.43*k} 1899.5n {-0.43*k} 1899.7n {-0.36*k} 1959.1n {-0.36*k} 1978.1n {-0.17*k}
+ 1999.5n {-0.17*k} 1999.7n {-0.04*k} 2059.1n {-0.04*k} 2078.1n {-0.23*k} 2099.5n {-0.23*k}
+ 2099.7n {-0.16*k} 2159.1n {-0.16*k} 2178.1n {0.03*k} 2199.5n {0.03*k} 2199.7n {0.16*k}
+ 2259.1n {0.16*k} 2278.1n {-0.03*k} 2299.5n {-0.03*k} 2299.7n {0.04*k} 2359.1n {0.04*k}
+ 2378.1n {0.23*k} 2399.5n {0.23*k} 2399.7n {0.36*k} 2459.1n {0.36*k} 2478.1n {0.17*k}
+ 2499.5n {0.17*k} 2499.7n {0.24*k} 2559.1n {0.24*k} 2578.1n {0.43*k} 2599.5n {0.43*k}
+ 2599.7n {0.56*k} 2659.1n {0.56*k} 2678.1n {0.37*k})
vcmp cmx 0 dc 0.9
eip ipx cmx signal 0 1
ein inx cmx signal 0 -1
rip ipx inp 50
rin inx inn 50

xdut vdd 0 inp inn outp outn clk freeze tst ibias vcm padp padn anitrak

.control
option num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 20p 2702n 0 50p
wrdata step.txt v(clk) v(inp,inn) v(outp,outn)
.endc
.end
