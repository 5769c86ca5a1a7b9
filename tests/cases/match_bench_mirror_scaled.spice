* deliberate test case: hvamp's 1:7 mirror with twice the output fingers and
* the large pfet mirror with half of them
.subckt harlo_mirror_n_w4_l2_nf2_r1x7 IN OUT S B
XM0 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 m=2
XM1 OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 m=28
XM2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 m=2
.ends harlo_mirror_n_w4_l2_nf2_r1x7
.subckt harlo_mirror_p_w20_l4_nf4_r1x4 IN OUT S B
XM0 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 m=4
XM1 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 m=8
XM2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 m=2
.ends harlo_mirror_p_w20_l4_nf4_r1x4
