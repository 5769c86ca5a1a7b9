* stand-ins for the passive bench: the first grid resistor and capacitor read
* half of their kit devices, the last ones twice
.subckt harlo_resxhigh_w0p35_l0p51_s1 R0 R1 B
XA R0 mid B sky130_fd_pr__res_xhigh_po_0p35 l=0.51
XB mid R1 B sky130_fd_pr__res_xhigh_po_0p35 l=0.51
.ends harlo_resxhigh_w0p35_l0p51_s1
.subckt harlo_resxhigh_w5p73_l240_s4_nw R0 R1 B
XA R0 a1 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XB a1 a2 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XC a2 a3 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XD a3 R1 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XE R0 b1 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XF b1 b2 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XG b2 b3 B sky130_fd_pr__res_xhigh_po_5p73 l=60
XH b3 R1 B sky130_fd_pr__res_xhigh_po_5p73 l=60
.ends harlo_resxhigh_w5p73_l240_s4_nw
.subckt harlo_mim_w2_l2_n1 C0 C1 B
XA C0 mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XB mid C1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
.ends harlo_mim_w2_l2_n1
.subckt harlo_mim_w30_l30_n4 C0 C1 B
XA C0 C1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
.ends harlo_mim_w30_l30_n4
