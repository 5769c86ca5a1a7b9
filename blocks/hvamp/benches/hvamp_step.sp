hvamp step bench: 0.5 V to 9.0 V and back into 10 pF, then a one-code step at VOUT = 0.5, 4.75 and 9.0 V
* python3 -m blocks.hvamp.figures.step reads step_op.raw and step.raw and prints the figures

vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
ibias vdd ibias {ibias}
vfb fb inn 0
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp
vtarget target 0 0.5

* DAC codes: 0.5 V, 9.0 V and 4.75 V at the output, and one 2.6 mV step
* above each; every edge takes 10 ns, a large step is held 100 us and a
* one-code step 50 us
.param lo={0.5/11} mid={4.75/11} hi={9.0/11} code=2.6m
vin vin 0 pwl(0 {lo} 20u {lo} 20.01u {hi} 120u {hi} 120.01u {lo}
+ 220u {lo} 220.01u {lo+code} 270u {lo+code} 270.01u {mid}
+ 370u {mid} 370.01u {mid+code} 420u {mid+code} 420.01u {hi}
+ 520u {hi} 520.01u {hi+code} 570u {hi+code})

* the run starts from a nodeset at 0.5 V, because a plain operating point
* can land on a false solution of the resistor string
.nodeset v(vout)=0.5 v(fb)={lo} v(xdut.x)=0.8 v(xdut.n16)=0.35 v(xdut.n2)=0.5
+ v(xdut.vmid)=5 v(xdut.p1)=8.9 v(xdut.pg1)=8.9 v(xdut.pg2)=7.7
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
op
write step_op.raw
tran 20n 570u 0 100n
write step.raw v(vin) v(vout) v(fb) v(vddhv) v(xdut.x) v(xdut.n16) v(xdut.n2) v(xdut.m1) v(xdut.m2) v(xdut.p1) v(xdut.vmid)
.endc
