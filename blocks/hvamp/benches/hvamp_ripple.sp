hvamp ripple transient: 100 mV of 1 kHz sine on VDDHV at VOUT = 9.0 V, FB and INN joined, 10 pF
* blocks.hvamp.checks.crosscheck runs this deck and reads the 1 kHz tone of VOUT and VDDHV in ripple.raw by a Fourier fit over whole periods

vdd vdd 0 {vdd}
vddhv vddhv 0 sin({vddhv} 0.1 1k)
ibias vdd ibias {ibias}
vfb fb inn 0
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp
vin vin 0 {9.0/11}
vtarget target 0 9.0

* the run starts from a nodeset at 9.0 V, because a plain operating point
* can land on a false solution of the resistor string; the ripple at VOUT
* is near 50 uV on 9 V, so the tolerances are far tighter than in the
* other benches
.nodeset v(vout)=9.0 v(fb)={9.0/11} v(xdut.x)=0.8 v(xdut.n16)=0.35 v(xdut.n2)=3.4
+ v(xdut.vmid)=5 v(xdut.p1)=8.9 v(xdut.pg1)=8.9 v(xdut.pg2)=7.7
.options reltol=1e-7 vntol=1e-10 abstol=1e-14

.control
set num_threads=1
op
write ripple_op.raw
tran 1u 5m 0 2u
write ripple.raw v(vout) v(vddhv) v(fb) v(xdut.x)
.endc
