HARLO nfet w20 l4 nf4 with its end source columns tied to the inner one, against the kit device

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harlo_nfet_w20_l4_nf4.spice
.include harlo_nfet_w20_l4_nf4_tied.spice
.include kit_nfet_gds.spice

* every device at |vgs| = |vds| = 3.3 V, drain current through a 0 V sense source
vdd vdd 0 3.3

vextracted vdd dextracted 0
xextracted dextracted vdd 0 0 harlo_nfet_w20_l4_nf4

vtied vdd dtied 0
xtied dtied vdd 0 0 harlo_nfet_w20_l4_nf4_tied

vlayout vdd dlayout 0
xlayout dlayout vdd 0 0 kit_nfet_w20_l4_nf4

vkit vdd dkit 0
xkit dkit vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=1 m=4

.control
set num_threads=1
op
let id_kit_ma = 1e3 * i(vkit)
let ratio_extracted = i(vextracted) / i(vkit)
let ratio_tied = i(vtied) / i(vkit)
let ratio_kit_layout = i(vlayout) / i(vkit)
echo "id_kit_ma = $&id_kit_ma"
echo "ratio_extracted = $&ratio_extracted"
echo "ratio_tied = $&ratio_tied"
echo "ratio_kit_layout = $&ratio_kit_layout"
.endc
.end
