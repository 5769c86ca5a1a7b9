soa check test bench: the test cell with every port on its own node
vhi hi 0 {vhi}
xdut nd ng ns nb pd pg ps pb c0 c1 r0 r1 well soa_cell

.control
op
write soa.raw v(nd) v(hi)
.endc
