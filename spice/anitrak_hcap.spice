* anitrak_hcap
.subckt anitrak_hcap xp xn outp outn

XCp1 xp outp sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xp
XCp2 xp outp sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xp
XCp3 xp outp sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xp
XCp4 xp outp sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xp
XCn1 xn outn sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xn
XCn2 xn outn sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xn
XCn3 xn outn sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xn
XCn4 xn outn sky130_fd_pr__cap_mim_m3_1 w=26.07 l=26.07 $ 1.375 pF unit, top plate on xn
.ends anitrak_hcap
