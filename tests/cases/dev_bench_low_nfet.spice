* dev bench case: the w2 nfet cell with three of its four fingers and the w5 pfet cell with nine for six
.subckt harlo_nfet_w2_l1_nf4 D G S B
XM0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 m=3
.ends harlo_nfet_w2_l1_nf4
.subckt harlo_pfet_w5_l2_nf6 D G S B
XM0 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 m=9
.ends harlo_pfet_w5_l2_nf6
