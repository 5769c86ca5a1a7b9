* deliberate test case: device B of hvamp's input pair and of the 2-D nfet
* pair with half of its fingers
.subckt harlo_ccpair_p_w12p5_l20_nf2_abba DA DB GA GB S B
XM0 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 nf=1 m=4
XM1 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 nf=1 m=2
XM2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 nf=1 m=2
.ends harlo_ccpair_p_w12p5_l20_nf2_abba
.subckt harlo_ccpair_n_w6p25_l10_nf2_abba_baab DA DB GA GB S B
XM0 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=10 nf=1 m=8
XM1 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=10 nf=1 m=4
XM2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=10 nf=1 m=4
.ends harlo_ccpair_n_w6p25_l10_nf2_abba_baab
