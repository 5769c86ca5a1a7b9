* copy of the three-leg array with leg B's second unit (B1 to B2) 60.6 um
* long, each of its three segments 20.2 um
.subckt harlo_rrarray_w2p85_l60_s3_dabcabcabcd_nw A0 A1 A2 A3 B0 B1 B2 B3 C0 C1 C2 C3 DUM B
XR0 DUM u0_mid1 DUM sky130_fd_pr__res_xhigh_po_2p85 l=20
XR1 u0_mid1 u0_mid2 DUM sky130_fd_pr__res_xhigh_po_2p85 l=20
XR2 u0_mid2 DUM DUM sky130_fd_pr__res_xhigh_po_2p85 l=20
XR3 A0 u1_mid1 A0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR4 u1_mid1 u1_mid2 A0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR5 u1_mid2 A1 A0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR6 B0 u2_mid1 B0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR7 u2_mid1 u2_mid2 B0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR8 u2_mid2 B1 B0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR9 C0 u3_mid1 C0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR10 u3_mid1 u3_mid2 C0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR11 u3_mid2 C1 C0 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR12 A1 u4_mid1 A1 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR13 u4_mid1 u4_mid2 A1 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR14 u4_mid2 A2 A1 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR15 B1 u5_mid1 B1 sky130_fd_pr__res_xhigh_po_2p85 l=20.2
XR16 u5_mid1 u5_mid2 B1 sky130_fd_pr__res_xhigh_po_2p85 l=20.2
XR17 u5_mid2 B2 B1 sky130_fd_pr__res_xhigh_po_2p85 l=20.2
XR18 C1 u6_mid1 C1 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR19 u6_mid1 u6_mid2 C1 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR20 u6_mid2 C2 C1 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR21 A2 u7_mid1 A2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR22 u7_mid1 u7_mid2 A2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR23 u7_mid2 A3 A2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR24 B2 u8_mid1 B2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR25 u8_mid1 u8_mid2 B2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR26 u8_mid2 B3 B2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR27 C2 u9_mid1 C2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR28 u9_mid1 u9_mid2 C2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR29 u9_mid2 C3 C2 sky130_fd_pr__res_xhigh_po_2p85 l=20
XR30 DUM u10_mid1 DUM sky130_fd_pr__res_xhigh_po_2p85 l=20
XR31 u10_mid1 u10_mid2 DUM sky130_fd_pr__res_xhigh_po_2p85 l=20
XR32 u10_mid2 DUM DUM sky130_fd_pr__res_xhigh_po_2p85 l=20
.ends harlo_rrarray_w2p85_l60_s3_dabcabcabcd_nw
