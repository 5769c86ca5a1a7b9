hvamp closed-loop ac bench: VIN to VOUT with FB and INN joined, 10 pF, at VOUT = 0.5, 4.75 and 9.0 V
* python3 -m blocks.hvamp.figures.ac reads the three levels' ac and op files and prints the figures

.param vout_level=4.75
vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
ibias vdd ibias {ibias}
vfb fb inn 0
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp
vin vin 0 dc {vout_level/11} ac 1
vtarget target 0 {vout_level}

* each level starts from a nodeset at its own output, because a plain
* operating point can land on a false solution of the resistor string
.nodeset v(vout)={vout_level} v(fb)={vout_level/11} v(xdut.x)=0.8 v(xdut.n16)=0.35
+ v(xdut.n2)={min(3.4, vout_level)} v(xdut.vmid)=5 v(xdut.p1)=8.9 v(xdut.pg1)=8.9 v(xdut.pg2)=7.7
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
alterparam vout_level=0.5
reset
op
write ac_op_low.raw
ac dec 40 0.1 1g
write ac_low.raw v(vout) v(vin)
alterparam vout_level=4.75
reset
op
write ac_op_mid.raw
ac dec 40 0.1 1g
write ac_mid.raw v(vout) v(vin)
alterparam vout_level=9.0
reset
op
write ac_op_high.raw
ac dec 40 0.1 1g
write ac_high.raw v(vout) v(vin)
.endc
