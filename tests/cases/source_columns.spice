* four fingers with a bridge between the two outer source paths
.subckt cell D G S B
X0 o0 G D B sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=3.7 ps=20.37 w=20 l=4
X1 D G i B sky130_fd_pr__nfet_g5v0d10v5 ad=3.7 pd=20.37 as=3.7 ps=20.37 w=20 l=4
X2 i G D B sky130_fd_pr__nfet_g5v0d10v5 ad=3.7 pd=20.37 as=3.7 ps=20.37 w=20 l=4
X3 D G o1 B sky130_fd_pr__nfet_g5v0d10v5 ad=3.7 pd=20.37 as=5.8 ps=40.58 w=20 l=4
R0 S a 4
R1 a o0 90
R2 S b 6
R3 b o1 90
R4 a b 10
R5 S i 14
R6 S i 14
C0 B o0 1e-15
.ends cell
