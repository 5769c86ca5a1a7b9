* stand-in for hvamp's feedback string with the last unit of leg A left out:
* nine equal units over one, a divider of 10
.subckt harlo_rrarray_w1p41_l406_s7_daaaaabaaaaad_nw A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 B0 B1 DUM B
XA1 A0 A1 A0 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA2 A1 A2 A1 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA3 A2 A3 A2 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA4 A3 A4 A3 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA5 A4 A5 A4 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA6 A5 A6 A5 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA7 A6 A7 A6 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA8 A7 A8 A7 sky130_fd_pr__res_xhigh_po_1p41 l=406
XA9 A8 A9 A8 sky130_fd_pr__res_xhigh_po_1p41 l=406
RJ A9 A10 1m
XB1 B0 B1 B0 sky130_fd_pr__res_xhigh_po_1p41 l=406
.ends harlo_rrarray_w1p41_l406_s7_daaaaabaaaaad_nw
