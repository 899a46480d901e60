* anitrak_rnet
.subckt anitrak_rnet inp inn outp outn sp sn vss

* input resistors
XRip1 inp rip vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ half of 440 ohm, widest bar for matching and low 1/f
XRip2 rip sp vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ second half, two units per resistor to interdigitate
XRin1 inn rin vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ as XRip1
XRin2 rin sn vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ as XRip2

* feedback resistors, crossed
XRfp1 outn rfp vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ equal to the input resistor, unity gain
XRfp2 rfp sp vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ as XRfp1
XRfn1 outp rfn vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ as XRfp1
XRfn2 rfn sn vss sky130_fd_pr__res_high_po w=5.73 l=2.6 $ as XRfp1
.ends
