hvamp ripple bench: VDDHV and VDD to VOUT with FB and INN joined, 10 pF, at VOUT = 0.5, 4.75 and 9.0 V
* python3 -m blocks.hvamp.figures.psrr reads the three levels' op and ac files and prints the rejections

.param vout_level=4.75
vdd vdd 0 dc {vdd} ac 0
vddhv vddhv 0 dc {vddhv} ac 1
ibias vdd ibias {ibias}
vfb fb inn 0
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp
vin vin 0 {vout_level/11}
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
write psrr_op_low.raw
alter @vddhv[acmag]=1
alter @vdd[acmag]=0
ac dec 20 10 100meg
write psrr_hv_low.raw v(vout) v(vddhv) v(xdut.pg1) v(xdut.pg2) v(xdut.p1)
alter @vddhv[acmag]=0
alter @vdd[acmag]=1
ac dec 20 10 100meg
write psrr_vdd_low.raw v(vout) v(vdd)
alterparam vout_level=4.75
reset
op
write psrr_op_mid.raw
alter @vddhv[acmag]=1
alter @vdd[acmag]=0
ac dec 20 10 100meg
write psrr_hv_mid.raw v(vout) v(vddhv) v(xdut.pg1) v(xdut.pg2) v(xdut.p1)
alter @vddhv[acmag]=0
alter @vdd[acmag]=1
ac dec 20 10 100meg
write psrr_vdd_mid.raw v(vout) v(vdd)
alterparam vout_level=9.0
reset
op
write psrr_op_high.raw
alter @vddhv[acmag]=1
alter @vdd[acmag]=0
ac dec 20 10 100meg
write psrr_hv_high.raw v(vout) v(vddhv) v(xdut.pg1) v(xdut.pg2) v(xdut.p1)
alter @vddhv[acmag]=0
alter @vdd[acmag]=1
ac dec 20 10 100meg
write psrr_vdd_high.raw v(vout) v(vdd)
.endc
