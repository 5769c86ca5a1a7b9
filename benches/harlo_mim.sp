HARLO MiM capacitor of hvamp against the kit device of the same size

* C0 of both driven at 1 kHz; each C1 held at 0 V through its own sense
* source, so only the C0 to C1 capacitance carries current through it
vdrive c0 0 dc 0 ac 1

vcell c1 0 0
xcell c0 c1 0 harlo_mim_w22p2_l22p2_n2

vkit c1k 0 0
xkit c0 c1k sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2

.control
set num_threads=1
ac lin 1 1k 1k
let c_cell_pf = 1e12 * mag(i(vcell)) / (2 * pi * frequency)
let c_kit_pf = 1e12 * mag(i(vkit)) / (2 * pi * frequency)
let c_ratio = c_cell_pf / c_kit_pf
echo "c_cell_pf = $&c_cell_pf"
echo "c_kit_pf = $&c_kit_pf"
echo "c_ratio = $&c_ratio"
.endc
.end
