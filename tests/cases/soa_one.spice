* one nfet two subcircuits down, its source through a wiring resistance
.subckt soa_one_core d g
XM1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m=1
R1 s 0 1k
.ends soa_one_core
.subckt soa_one d g
Xcore d g soa_one_core
.ends soa_one
