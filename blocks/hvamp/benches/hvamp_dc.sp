hvamp dc bench: VIN ramped slowly over the DAC range and past both ends into 10 pF
* python3 -m blocks.hvamp.figures.dc reads dc.raw and prints the figures

vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
ibias vdd ibias {ibias}
vfb fb inn 0
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp

* From the operating point at mid-range VIN falls to 0 V, rises to 0.9 V and
* falls back, each ramp slow against the loop. A plain dc sweep of this
* circuit lands on false solutions of the resistor string (VOUT above the
* rail, FB near -1 kV), which a transient cannot reach; the figures average
* the rising and the falling ramp, so the loop's lag cancels.
vin vin 0 pwl(0 0.4316 2m 0 2.5m 0 20.5m 0.9 21m 0.9 39m 0)
.nodeset v(vout)=4.75 v(fb)=0.4316 v(xdut.x)=0.8 v(xdut.n16)=0.35 v(xdut.n2)=3.4
+ v(xdut.vmid)=5 v(xdut.p1)=8.9 v(xdut.pg1)=8.9 v(xdut.pg2)=7.7
.options reltol=1e-5 vntol=1e-7
.save all @m.xdut.xmp1r.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
tran 10u 39m 0 25u
write dc.raw
.endc
