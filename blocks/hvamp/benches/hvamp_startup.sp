hvamp start-up bench: VDD up first, then VDDHV ramped from 0 V to 10 V in 100 us with VIN at mid code, and VDD collapsing while VDDHV holds
* python3 -m blocks.hvamp.figures.startup reads startup_op.raw and startup.raw and prints the figures

* VDD, the DAC output and IBIAS come up together in 10 us, VDDHV ramps from
* 20 us to 120 us, and the output is read 1 ms after the ramp. VDD, VIN and
* IBIAS then fall in 10 us from 1.2 ms while VDDHV holds. With settled = 1
* every source starts at its final value, which gives the operating point
* that the ramp must reach.
.param settled=1 mid={4.75/11}
vdd vdd 0 pwl(0 {settled*vdd} 10u {vdd} 1200u {vdd} 1210u 0)
vddhv vddhv 0 pwl(0 {settled*vddhv} 20u {settled*vddhv} 120u {vddhv})
ibias vdd ibias pwl(0 {settled*ibias} 10u {ibias} 1200u {ibias} 1210u 0)
vin vin 0 pwl(0 {settled*mid} 10u {mid} 1200u {mid} 1210u 0)
vfb fb inn 0
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp
vtarget target 0 4.75

* the settled operating point comes from a nodeset at mid-range, because a
* plain operating point can land on a false solution of the resistor string;
* the transient starts with every supply at 0 V, which has one solution
.nodeset v(vout)={4.75*settled} v(fb)={mid*settled} v(xdut.x)={0.8*settled} v(xdut.n16)={0.35*settled}
+ v(xdut.n2)={3.4*settled} v(xdut.vmid)={5*settled} v(xdut.p1)={8.9*settled} v(xdut.pg1)={8.9*settled}
+ v(xdut.pg2)={7.7*settled}
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
op
write startup_op.raw
alterparam settled=0
reset
tran 100n 1500u 0 500n
write startup.raw v(vdd) v(vddhv) v(vin) v(vout) v(fb) v(xdut.x) v(xdut.n16) v(xdut.n2) v(xdut.m1) v(xdut.m2) v(xdut.p1) v(xdut.vmid) v(xdut.pg1) v(xdut.pg2) v(xdut.vcasc)
.endc
