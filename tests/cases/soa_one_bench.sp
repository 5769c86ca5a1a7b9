soa check ngspice test: one nfet at the drain voltage vd
vd d 0 {vd}
vg g 0 1.2
xdut d g soa_one

.control
op
write soa_one.raw v(d)
.endc
