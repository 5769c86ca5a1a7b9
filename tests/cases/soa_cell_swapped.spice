* soa_cell.spice with drain and source of both transistors written the other way round
.subckt soa_cell nd ng ns nb pd pg ps pb c0 c1 r0 r1 well
XMN ns ng nd nb sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m=1 mult=1
XMP ps pg pd pb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 m=1 mult=1
XC1 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XR1 r0 r1 well sky130_fd_pr__res_xhigh_po_1p41 l=58
.ends soa_cell
