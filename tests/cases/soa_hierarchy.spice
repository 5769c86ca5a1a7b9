* two levels of subcircuits with the wiring parasitics of an extraction
.subckt soa_leaf a b
XM1 a g b 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m=1
R1 g b 10.5
C12 a g 1.2f
.ends soa_leaf
.subckt soa_top in out
Xsub in mid soa_leaf
XC1 mid out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
R3 mid 0 10.5
R5 out far 2.2k
C5 far 0 0.8f
.ends soa_top
