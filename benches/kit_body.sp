Body current of the kit's 10.5 V devices against |vds|, each at the |vgs| of its target current at |vds| = 1 V
* python -m harlo.sizing.body --refit runs this deck at tt and writes harlo/sizing/body_points.csv

* Each gate is set by a replica with its drain at 1 V, whose source current
* is mirrored back onto the gate node against the target current: the gate
* settles where the replica carries the target. The 1 Tohm keeps the gate
* node defined and costs a part in 1e6 of the target.

vds vds 0 3
eneg nvds 0 0 vds 1
vone one 0 1
vminus minus 0 -1

* nfet 10/2 at 1 uA
in10x2 0 gn10x2 1u
fn10x2 gn10x2 0 vrn10x2 1
rn10x2 gn10x2 0 1e12
xrn10x2 one gn10x2 rn10x2 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m=1
vrn10x2 rn10x2 0 0
xmn10x2 vds gn10x2 sn10x2 bn10x2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 m=1
vsn10x2 sn10x2 0 0
vbn10x2 bn10x2 0 0

* nfet 10/1 at 1 uA
in10x1 0 gn10x1 1u
fn10x1 gn10x1 0 vrn10x1 1
rn10x1 gn10x1 0 1e12
xrn10x1 one gn10x1 rn10x1 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 m=1
vrn10x1 rn10x1 0 0
xmn10x1 vds gn10x1 sn10x1 bn10x1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 m=1
vsn10x1 sn10x1 0 0
vbn10x1 bn10x1 0 0

* pfets: source and n-well on ground, drain at -|vds|

* pfet 20/4 at 10 uA
ip20x4 gp20x4 0 10u
fp20x4 0 gp20x4 vrp20x4 1
rp20x4 gp20x4 0 1e12
xrp20x4 minus gp20x4 rp20x4 0 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 m=1
vrp20x4 0 rp20x4 0
xmp20x4 nvds gp20x4 sp20x4 bp20x4 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 m=1
vsp20x4 0 sp20x4 0
vbp20x4 0 bp20x4 0

* pfet 4/4 at 1 uA
ip4x4 gp4x4 0 1u
fp4x4 0 gp4x4 vrp4x4 1
rp4x4 gp4x4 0 1e12
xrp4x4 minus gp4x4 rp4x4 0 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 m=1
vrp4x4 0 rp4x4 0
xmp4x4 nvds gp4x4 sp4x4 bp4x4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 m=1
vsp4x4 0 sp4x4 0
vbp4x4 0 bp4x4 0

* pfet 10/2 at 1 uA
ip10x2 gp10x2 0 1u
fp10x2 0 gp10x2 vrp10x2 1
rp10x2 gp10x2 0 1e12
xrp10x2 minus gp10x2 rp10x2 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 m=1
vrp10x2 0 rp10x2 0
xmp10x2 nvds gp10x2 sp10x2 bp10x2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 m=1
vsp10x2 0 sp10x2 0
vbp10x2 0 bp10x2 0

* pfet 2/2 at 1 uA
ip2x2 gp2x2 0 1u
fp2x2 0 gp2x2 vrp2x2 1
rp2x2 gp2x2 0 1e12
xrp2x2 minus gp2x2 rp2x2 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=1
vrp2x2 0 rp2x2 0
xmp2x2 nvds gp2x2 sp2x2 bp2x2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 m=1
vsp2x2 0 sp2x2 0
vbp2x2 0 bp2x2 0

.save all
+ @m.xmn10x2.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xmn10x2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xmn10x1.msky130_fd_pr__nfet_g5v0d10v5[isub] @m.xmn10x1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xmp20x4.msky130_fd_pr__pfet_g5v0d10v5[isub] @m.xmp20x4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xmp4x4.msky130_fd_pr__pfet_g5v0d10v5[isub] @m.xmp4x4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xmp10x2.msky130_fd_pr__pfet_g5v0d10v5[isub] @m.xmp10x2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xmp2x2.msky130_fd_pr__pfet_g5v0d10v5[isub] @m.xmp2x2.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
dc vds 3 9.5 0.5

* model ratios
let mn10x2 = abs(@m.xmn10x2.msky130_fd_pr__nfet_g5v0d10v5[isub] / @m.xmn10x2.msky130_fd_pr__nfet_g5v0d10v5[id])
let mn10x1 = abs(@m.xmn10x1.msky130_fd_pr__nfet_g5v0d10v5[isub] / @m.xmn10x1.msky130_fd_pr__nfet_g5v0d10v5[id])
let mp20x4 = abs(@m.xmp20x4.msky130_fd_pr__pfet_g5v0d10v5[isub] / @m.xmp20x4.msky130_fd_pr__pfet_g5v0d10v5[id])
let mp4x4 = abs(@m.xmp4x4.msky130_fd_pr__pfet_g5v0d10v5[isub] / @m.xmp4x4.msky130_fd_pr__pfet_g5v0d10v5[id])
let mp10x2 = abs(@m.xmp10x2.msky130_fd_pr__pfet_g5v0d10v5[isub] / @m.xmp10x2.msky130_fd_pr__pfet_g5v0d10v5[id])
let mp2x2 = abs(@m.xmp2x2.msky130_fd_pr__pfet_g5v0d10v5[isub] / @m.xmp2x2.msky130_fd_pr__pfet_g5v0d10v5[id])

* one line a point: kind, w, l, target, |vds|, channel, body, model ratio
let k = 0
while k < length(v(vds))
  let x = v(vds)[k]
  let c = i(vsn10x2)[k]
  let b = i(vbn10x2)[k]
  let m = mn10x2[k]
  echo "point nfet 10 2 1e-6 $&x $&c $&b $&m"
  let c = i(vsn10x1)[k]
  let b = i(vbn10x1)[k]
  let m = mn10x1[k]
  echo "point nfet 10 1 1e-6 $&x $&c $&b $&m"
  let c = i(vsp20x4)[k]
  let b = i(vbp20x4)[k]
  let m = mp20x4[k]
  echo "point pfet 20 4 1e-5 $&x $&c $&b $&m"
  let c = i(vsp4x4)[k]
  let b = i(vbp4x4)[k]
  let m = mp4x4[k]
  echo "point pfet 4 4 1e-6 $&x $&c $&b $&m"
  let c = i(vsp10x2)[k]
  let b = i(vbp10x2)[k]
  let m = mp10x2[k]
  echo "point pfet 10 2 1e-6 $&x $&c $&b $&m"
  let c = i(vsp2x2)[k]
  let b = i(vbp2x2)[k]
  let m = mp2x2[k]
  echo "point pfet 2 2 1e-6 $&x $&c $&b $&m"
  let k = k + 1
end
.endc
.end
