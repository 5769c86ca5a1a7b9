hvamp loop bench: Tian probe between FB and INN at the level of the row's vout, 10 pF load
* python3 -m blocks.hvamp.figures.loop reads loop.raw and op.raw and prints the figures

vdd vdd 0 {vdd}
vddhv vddhv 0 {vddhv}
ibias vdd ibias {ibias}
cl vout 0 10p
xdut vin vout fb inn ibias vdd vddhv 0 hvamp
vin vin 0 {vout/11}
vtarget target 0 {vout}

* the probe: a voltage source from the string's tap to the input, and a
* current source into the tap; the first ac run drives the voltage, the
* second the current
vprobe inn fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* A plain operating point of this circuit can land on a false solution of
* the resistor string (VOUT above the rail, FB near -1 kV); the nodeset
* starts it at the intended level and the post script checks every node.
.nodeset v(vout)={vout} v(fb)={vout/11} v(inn)={vout/11} v(xdut.x)=0.8 v(xdut.n16)=0.35
+ v(xdut.n2)={min(3.4, vout)} v(xdut.vmid)=5 v(xdut.p1)=8.9 v(xdut.pg1)=8.9 v(xdut.pg2)=7.7
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
op
write op.raw
ac dec 40 0.1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 0.1 1g
let fb_v = ac1.v(fb)
let inn_v = ac1.v(inn)
let probe_i = i(vprobe)
write loop.raw fb_v inn_v probe_i
.endc
