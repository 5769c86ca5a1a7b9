# HARLO

HARLO (High-voltage Analog Row-Laid Objects) is a Python library of layout
templates, grids and primitives for the SKY130 5 V devices, and the blocks of
a MEMS gyroscope interface drawn with it. Every layout and netlist is built
from source, for the sky130A process under `$PDK_ROOT` only.

## Commands

On a fresh machine, from the repository's root:

| command | effect |
| --- | --- |
| `make` | creates `.venv`, installs the Python packages of `requirements.txt`, and builds every GDS and SPICE netlist of the size grid into `build/` |
| `make test` | runs the pytest suites, then `signoff run` on every configuration (`signoff/harlo.toml`, `signoff/hvamp.toml`), then the matching check (`make matching`) on the mismatch samples that the first run leaves, hvamp's hand calculation against its dc bench (`make hvamp-hand`), its small-signal model against the loop bench (`make loop-hand`), its 2 MHz VDDHV rejection against the ripple bench (`make psrr-hand`) and its output stack's drops against the SOA check's record (`make soa-hand`) |

`.ci/run` installs what it needs, runs `make` and then `make test`, and
prints the drawing paths and `signoff/pending`. After `make`, three more
targets serve the work. `make ring-check` runs the ring check on every built
GDS, `make pending` prints the open items (`none` when the list is empty),
`make study` runs the studies that are kept outside CI, and `make plots`
redraws the step and start-up plots of `doc/hvamp.rst` from the waveforms
that `signoff run signoff/hvamp.toml` leaves.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`), with
Magic, netgen, KLayout and ngspice, and the sky130A kit in `$PDK_ROOT`. It
runs the kit's KLayout deck, Magic's full rules, netgen LVS against the
netlists that HARLO writes, extraction and the benches. The last line of a
run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending` with its
reason. That file is the one list of open items.

`signoff run signoff/harlo.toml` ends in `SIGNOFF PASS` at commit 4d81b78:
every cell of the size grid passes drc, lvs and pex, the transistors and
cascode stacks pass the drive bench, the passive cells pass the passive bench,
the matching bench measures every mirror and common-centroid pair, and the
four planted ring gap patches are each caught. `signoff/hvamp.toml` ends in
`SIGNOFF OPEN` at commit a08a9e8. hvamp's schematic meets every dc row of the
specification, the phase margin, the bandwidth, the ripple and start-up rows
and the project's two cross-check rows at the three corners and at a fourth
of high res with low cap at −40 °C, and the dc rows in 30 mismatch samples.
The dropped R3 unit fails gain_min and the halved Miller capacitors fail pm.
The SOA check (`harlo/checks/soa.py`, the command bench soa) holds every
device to the kit's voltage limits through the dc ramp at VDDHV 10.0 V and
10.5 V, the steps, the start-up ramp and a VDD collapse, with 0.249 V of
margin at worst, and the cascode-gate fault fails it (`signoff run
signoff/hvamp.toml` in `make test` at commit 9c0cb80). The crossings
study (`make study`, `doc/crossings.rst`) meets every dc and loop row at
seven crossings of transistor, passive, supply, temperature and IBIAS
corners. The rows stay open for the layout (release 0.3). The reference
manual (`doc/harlo.rst`) describes the library, and `doc/hvamp.rst` the
amplifier.

`signoff run signoff/harlo.toml --release` also ends in `SIGNOFF PASS` (at
commit 4d81b78), and `signoff/pending` holds no row for harlo. Release 0.1 is
still not cut. The plan cuts no release while `signoff/pending` holds a row
other than one that analysis and three recorded attempts show out of reach,
and the list still holds every row of hvamp, the charge pump and the
instrumentation amplifier, none of them out of reach. Release 0.2 (hvamp at
schematic level) is not cut for the same reason: every binding row of hvamp
now holds on the schematic at every corner, but each stays open for the
layout of release 0.3, and the rows of the charge pump and the
instrumentation amplifier remain.

signoff's LVS reduces a resistor to its two ends and does not compare its
body terminal (`signoff help drawn`), so a resistor unit whose well is tied to
the wrong net would still match. `tests/test_passives.py` and
`tests/test_rrarray.py` stand in for that part: they compare the body net of
every resistor segment that HARLO writes with Magic's extraction of the built
cell. The ring check also fails a unit's well inside the array's p+ ring that
is tied to no port, which `tests/test_rings.py` shows on a copy of hvamp's
feedback string with one unit's tie cut.

## Ring check

A ring is signed off inside the cell that it guards and never alone, because
a ring holds no device and LVS cannot judge it. Extraction cannot see
substrate coupling, so `harlo/checks/rings.py` reads a GDS, finds every ring
by its cell name (`harlo_ptapring_*`, `harlo_ntapring_*`, `harlo_dnwring_*`)
and judges each one.

| rule | applies to |
| --- | --- |
| the tap under each implant, the li over it and the met1 over that li are each one polygon with exactly one hole | every tap loop, p+ and n+ judged apart |
| all diffusion of the cell that places the ring lies in the innermost hole, and diffusion inside no ring counts against every ring of its cell | every ring |
| the n+ tap lies on n-well | n+ tap rings, the deep n-well ring's n+ loop |
| the n-well covers the whole edge of the deep n-well | deep n-well rings |
| no n-well over the p+ tap, and every n-well inside the hole is tied through an n+ tap to a net other than the ring's, one that reaches a port of the top cell or a device terminal | p+ loops |

It prints one line per ring, starting with `closed ring` or `open ring`, and
exits with 1 on an open ring and 2 when the file cannot be read or holds no
ring. `make ring-check` runs it on every built GDS. The four planted faults in
`tests/faults/` each remove one side of one kind of ring in its generator (p+
tap ring, n+ tap ring, the deep n-well ring's n-well, its inner p+ tap), and
signoff builds each patched copy and requires `open ring` from
`make ring-check`.

## Drawing paths

Generators draw through one interface, `harlo.backend`, with two paths
behind it. The laygo2 path uses laygo2's grids, templates and placement and
translates its database to klayout.db. The klayout.db path uses HARLO's own
grid classes. Both write GDS with klayout.db, never with laygo2's gdspy
exporter. `HARLO_BACKEND=laygo2|klayout` forces a path, and without it laygo2
is used wherever it imports. Every build writes `build/backend.txt` with the
path each cell took. In CI every cell takes the laygo2 path, as
`build/backend.txt` shows, and `tests/test_backends.py` builds every grid cell
through both paths and requires an empty XOR of the two GDS files.

## Layout of the repository

| path | content |
| --- | --- |
| `harlo/tech/` | sky130A layer map, rule values with their rule names, grids |
| `harlo/backend/` | the drawing interface, the laygo2 path and the klayout.db path |
| `harlo/templates/` | the nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po and cap_mim_m3_1 templates |
| `harlo/primitives/` | tap guard rings, the deep n-well ring, the resistor-ratio array, the transistor row with the mirror, the common-centroid pair and the cascode stack on it, each template in its own ring |
| `harlo/netlist.py` | SPICE writer |
| `harlo/checks/` | the ring check, the array pattern read-back, the matching check against the Pelgrom estimate, the SOA check and the deck runner of command benches, hvamp's hand checks against its dc, loop, ripple and SOA runs, and hvamp's cross-check command bench |
| `harlo/sizing/` | hvamp's hand calculation and schematic writer, and the kit's body current fitted from `benches/kit_body.sp` |
| `harlo/figures/` | the post scripts that read the figures of a block bench from its raw files, and the raw reader, loop, step and tone measurements that they share |
| `blocks/hvamp/` | hvamp's schematic, written by `python -m blocks.hvamp.sizing --netlist` |
| `harlo/sizes.py` | the size grid of release 0.1 |
| `benches/` | ngspice decks run by signoff, and `pas_deck.py` and `match_deck.py`, which write the passive and the matching deck from the size grid |
| `studies/` | runs kept outside CI (`make study`) |
| `signoff/` | configurations, the locked limits, `pending` |
| `tests/` | pytest suites; `tests/cases/` holds inputs written here, `tests/faults/` the planted ring gap patches and hvamp's planted faults |
| `doc/` | the reference manual, its generated table of signed-off cells (`cell_table.py` writes `cells.rst`), the releases, the design review table, block descriptions |

## Templates

| template | parameters | pins |
| --- | --- | --- |
| `nfet_g5v0d10v5` | w per finger (0.42 µm to 100 µm), l (0.5 µm to 20 µm), nf (1 to 64) | D G S, B on the ring |
| `pfet_g5v0d10v5` | as above | D G S, B on the ring |
| `res_xhigh_po` | w (0.35, 0.69, 1.41, 2.85 or 5.73 µm), l, segments (1 to 64, each 0.51 µm to 500 µm on the 5 nm grid) | R0 R1, B on the ring |
| `cap_mim_m3_1` | w and l of one plate (2 µm to 30 µm), plates (1 to 16) | C0 on met4, C1 on met3, B on the ring |

A transistor template places its fingers at one gate pitch with a dummy gate
at each end, straps sources to a met1 bar below the diffusion and drains to
one above, and brings its gates to a contacted poly strap with the gate bar on
met1. Each dummy gate runs down to a poly contact under the source bar, so no
poly floats. Every gate contact is centred on its gate and rounded down to the
5 nm grid, which keeps odd lengths such as 0.505 µm on the grid. It carries
thick oxide (hvi), its source and drain implant, the n+ tip implant (hvntm)
of the nfet and the n-well of the pfet. The size-grid cell
`harlo_<kind>_w<w>_l<l>_nf<nf>` places it inside a p+ tap ring (nfet) or an
n+ tap ring in n-well (pfet), which is the B pin. The netlist writer gives
each cell one line with the kit's model, the per-finger w and l, nf=1 and m
equal to the finger count, which is what Magic extracts.

A capacitor template lays its equal capm plates of w across by l up in a row,
capm.2a (0.84 µm) apart, over one met3 bottom plate that encloses every plate
by capm.3 (0.14 µm). The C1 pin is the lower side of that enclosure ring, and
no met3 is drawn beyond it. Because the plates share one bottom plate, no two
bottom plates face each other and capm.2b does not arise. Each top plate is
contacted by one row of via3 along its top edge, starting capm.4 (0.14 µm)
from the top-left corner, with one via3 for every 4 µm² of plate up to a full
row. A met4 strip covers the row by m4.3 (0.065 µm), and a tab of the same
width runs from its left end out across the top edge. With several plates a
met4 bar 1 µm high, 2 µm above the bottom plate, joins the tabs and carries
C0; a lone plate carries C0 on its tab, which ends 0.185 µm beyond the bottom
plate, the shortest that meets m4.4a. The 2 µm and 30 µm limits are the plate
sizes of the kit's own device generator. The size-grid cell
`harlo_mim_w<w>_l<l>_n<plates>` places it inside a p+ tap ring, which is the B
pin. Magic extracts one device per plate with the plate's w and l, and the
netlist writer gives one line with m equal to the plate count, which netgen
matches. The 2 pF capacitor of hvamp is two plates of 22.2 µm by 22.2 µm: the
kit's model gives 2 fF/µm² × (w + 0.15 µm)(l + 0.15 µm) for each plate, 1.998
pF in all.

met4 covers only the via3 row because Magic counts met4 over met3 as wiring
capacitance from C0 to C1, 84.03 aF/µm² of overlap and up to 70.52 aF/µm of
met4 edge, although on silicon the top plate lies between the two metals at
the potential of met4. A met4 sheet over the whole plate added 4.3% to 4.8% to
every grid cell at tt. In the extraction each via3 of a row along the plate's
edge adds about 44 aF, and each via3 of a column down the middle of the plate
about 65 aF, since an edge row faces met3 on one side only. Magic's fringe
from a met4 edge reaches 8 µm over met3, so met3 drawn beyond the bottom plate
adds coupling as well: a 0.5 µm met3 bar below the plates for the C1 pin added
1.04 aF to `harlo_mim_w2_l2_n1` and nothing to the larger cells, whose plates
are longer than 8 µm. A parent that joins C1 in met3 adds such coupling in its
own extraction, as the bar did.

## Precision resistor

The `res_xhigh_po` unit (2000 Ω/sq poly under urpm) is a serpentine of
`segments` vertical strips of width w, each l / segments long under the poly
resistor marker, with a slotted licon head at both ends. The heads are joined
in li, alternately at the top and the bottom. The first strip's bottom head is
R0 and the last strip's free head is R1, each brought to met1. A head has
2.08 µm of poly beyond the marker and slots 0.19 µm by 2.0 µm from the
marker's edge, as Magic writes the xpc terminal, so each head of a 0.35, 0.69,
1.41, 2.85 and 5.73 µm strip holds 1, 1, 2, 4 and 8 slots (rpm.1g to rpm.1k).
Magic reads 80 nm of each head as terminal and checks the rest of the body
against the 0.35 µm width rule in both directions, so the shortest segment is
0.51 µm and not the kit generator's lmin of 0.5 µm. The unit keeps poly.9
from its ring's tap, rpm.6 from an n+ ring's implant and psd.2 from a p+
ring's implant, in either ring.

`harlo_resxhigh_w<w>_l<l>_s<segments>` places the unit in a p+ tap ring, with
B the substrate; the `_nw` cell places it in an n+ tap ring, which brings the
unit's own n-well, with B that well. The netlist writer gives one line per
segment with the model of the width, the terminals r0 r1 sub and the marker
length as l, as Magic extracts it.

The front-end block of the kit's full KLayout deck (`sky130A.lydrc`, off by
default and not part of signoff) was run once outside signoff on every grid
resistor, array and capacitor, built at commit 0cf8229. It finds nothing on
the capacitors. On the resistors and arrays it marks every head slot as
licon.1 and licon.7, because that block exempts resistor slots only under rpm (res_high_po) and not under urpm,
and codes licon.7 for 0.17 µm contacts only. signoff's KLayout deck and
Magic's full rules, which know the urpm slots, pass every cell.

## Resistor-ratio array

`harlo.primitives.rrarray.draw(layout, w, l, segments, pattern, wells)` lays
identical units in one row at one pitch, left to right in pattern order.
The pattern is single capital letters separated by single spaces, with a
dummy D at each end, for example `D A A A A A B A A A A A D`. The units of leg
X are in series in pattern order, and unit j runs from port X(j-1) at its R0
to Xj at its R1, so that pattern gives the ports A0 to A10, B0 and B1. Every
dummy's R0 and R1 go to the port DUM, and so does its well in an array with
wells. The outer p+ tap ring is B.

| port | net |
| --- | --- |
| X0 to Xk | the ends and joints of leg X, k its unit count, on met2 at the bottom edge |
| DUM | every dummy's terminals, and its well in an array with wells, on met2 at the bottom edge |
| B | the outer p+ tap ring (substrate), on met1 |

Every terminal drops on met2 to the met1 track of its net in a channel below
the units, inside the outer ring, and a net with one terminal has no track.
One met2 line per net leaves through the bottom of the ring to the port pin.
With wells, each unit sits in its own n+ tap ring and n-well, 2.0 µm from its
neighbours' wells (hvnwell.8), and its R0 line is tied to that ring on the way
down. `python -m harlo.checks.arrays FILE.gds` follows the wiring from each unit's R0 and R1 to the ports and
prints the pattern it finds.

## Deep n-well ring

The deep n-well ring isolates a p-well from the substrate. It is drawn as one
cell, `harlo_dnwring_<inner w>x<inner h>`, whose origin is the lower-left
corner of the inner box that the guarded devices use. From the inner box
outwards it holds a p+ tap ring on the isolated p-well, an n-well ring over
the edge of the deep n-well, and an n+ tap ring on that n-well. Each tap ring
is one closed loop of tap, li and met1, contacted through licon and mcon
along all four sides, and the two rings never touch. Thick oxide covers the
whole ring and what it guards.

| from the inner box outwards | width or distance | rule |
| --- | --- | --- |
| p+ tap ring | 0.41 µm | licon.1 and licon.7 |
| p+ tap to the n-well hole | 0.43 µm | hvdifftap.20 |
| n-well hole to the deep n-well edge | 1.03 µm | nwell.6 |
| n-well beyond the deep n-well edge | 0.40 µm | nwell.5 (Magic: nwell.5a) |
| n+ tap ring, centred in the 1.43 µm n-well band | 0.41 µm, 0.51 µm of n-well each side | hvdifftap.19 (0.33 µm) |

The inner box is at least 0.63 µm on each side, so that each side of the p+
ring takes one mcon and the psdm hole is as wide as the psdm spacing.

The size-grid cell `harlo_dnw_nfet_w<w>_l<l>_nf<nf>` places the nfet
template in the ring, fitted as in a tap ring, with these ports:

| port | net |
| --- | --- |
| D, G, S | drain, gate and source bars of the nfet, on met1 |
| B | the inner p+ ring: the isolated p-well and the nfet's body |
| W | the n+ ring: the n-well ring and the deep n-well |

Magic extracts the isolated p-well as the nfet's body on B, the n-well ring
and the deep n-well as W, and the substrate outside the ring as
`untied_substrate`, since the cell has no substrate tap. It extracts no
diode: the two junctions appear only as capacitance, between B and W and
between W and the substrate. The netlist is therefore one nfet line with its
body on B, and W, a port, reaches no device. The generator refuses a device
whose diffusion would lie more than 15 µm from the p+ ring's contacts (the
latch-up rule that Magic prints as LU.2.1), counting one contact pitch along
the side as margin. A 30/0.5 nfet is accepted up to 29 fingers; Magic
passes 30 fingers and first reports LU.2.1 at 31.

signoff's KLayout deck has no thick-oxide rules. The front-end block of the
kit's full KLayout deck, which is off by default, was run once on the three
grid cells outside signoff: it reported no well or thick-oxide violation, and one
licon.12 marker (diffusion wider than 5.7 µm) on the 20 µm fingers of the
20/4 nfet, which the plain `harlo_nfet_w20_l4_nf4` shows as well.

## Mirror, common-centroid pair and cascode stack

The three matched primitives are drawn on one transistor row
(`harlo/primitives/row.py`): fingers whose gates and diffusion columns belong
to several nets, the rail net's columns strapped down to a met1 bar, and every
other net's columns and gates brought up to a met2 bus of their own.

| primitive | parameters | pins |
| --- | --- | --- |
| mirror | kind, w per finger, l, fingers per unit (even), output units N | IN (reference drain and every gate) OUT S, B on the ring |
| common-centroid pair | kind, w, l, fingers per unit (even), pattern of A and B units in one or two rows (`ABBA`, `ABBA BAAB`) | DA DB GA GB S, B on the ring |
| cascode stack | kind, w and l of the lower and of the upper device, fingers of each | D GU GL S, B on the ring |

A unit of the mirror and the pair is an even number of fingers around drain
columns of its own, so sources are shared and no drain is. A dummy finger with
its gate on S closes each end of a row. A pattern whose A and B centroids
differ, such as `AABB`, is refused. The stack shares one diffusion between
its devices when their widths are equal, with an uncontacted node between
the two gates of each stack, and uses two diffusions joined on met2 when they
are not.

The matching bench (`benches/harlo_match.sp`) measures the ratio error of
every mirror and the offset of every pair on the extracted cells, over the 30
fixed-seed samples at tt that `signoff run` uses, and
`python -m harlo.checks.matching` compares each sigma with the Pelgrom
estimate from the kit's threshold mismatch. At commit 61f7145, 300 samples
(`signoff sim signoff/harlo.toml match --corner tt --samples 300`) lie within
4% of the estimates, for example 0.535 mV against 0.537 mV for hvamp's input
pair of 50/20 per device and 3.65% against 3.74% for hvamp's 1:7 mirror. The
reference manual gives every figure.

## Template drive

The bench `benches/harlo_dev.sp` runs every grid transistor and cascode
stack, extracted by signoff with wiring resistance and capacitance, beside
kit devices of the same sizes (a lower and an upper device in series for a
stack) at |Vgs| = |Vds| = VDD, and prints the ratio of the two drain
currents. The project's own rows in `signoff/harlo.toml` require every ratio
to lie between 0.90 and 1.0 at every corner, which catches a template that
loses contacts along its source or drain columns. The table gives the ratios
of `signoff sim signoff/harlo.toml dev --corner CORNER` at commit 188a36b.

| cell | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| harlo_nfet_w0p42_l0p5_nf1 | 0.979 | 0.979 | 0.979 |
| harlo_nfet_w2_l1_nf4 | 0.974 | 0.972 | 0.978 |
| harlo_nfet_w5_l2_nf6 | 0.972 | 0.968 | 0.978 |
| harlo_nfet_w20_l4_nf4 | 0.941 | 0.928 | 0.956 |
| harlo_pfet_w0p42_l0p5_nf1 | 0.963 | 0.963 | 0.963 |
| harlo_pfet_w2_l1_nf4 | 0.970 | 0.969 | 0.972 |
| harlo_pfet_w5_l2_nf6 | 0.977 | 0.974 | 0.979 |
| harlo_pfet_w20_l4_nf4 | 0.961 | 0.957 | 0.966 |

The three nfets in a deep n-well ring (`harlo_dnw_nfet_*`) run in the same
bench with the isolated p-well on ground and the deep n-well on VDD. They read
as the plain nfets of their size, 0.979, 0.968 and 0.928 at ss_cold
(`signoff sim signoff/harlo.toml dev --corner ss_cold` at commit 35ffb7c).

The four cascode stacks read 0.982, 0.993, 0.912 and 0.969 at ss_cold
(`signoff sim signoff/harlo.toml dev --corner ss_cold` at commit 61f7145).
The 0.912 is the nfet stack of 5/1 under 10/1 in two diffusions, whose lower
device has only end columns as sources; the next paragraph gives the cause.

The loss is largest in the 20/4 nfet with four fingers, and its cause is
Magic's resistance extraction, not the layout. Magic attaches the source
terminal of an end column, which no other finger shares, at one point on the
gate edge and reaches the contact cuts through one licon (185 Ω) and a strip
of diffusion, instead of along the whole column. A shared inner column is
attached along its full width. In the extracted cell each outer source
terminal therefore hangs on the S port through 97.5 Ω and each inner one
through 7.8 Ω. The kit's extraction values give about 11 Ω for an outer
column (58 licons of 185 Ω in parallel, 55 mcons of 9.3 Ω, the met1 column
fed along its length and 8.7 µm of source bar). The kit's own device, drawn by
the kit's Magic generator at the same size with met1 straps added and
extracted the same way from GDS, shows the same pattern (101.9 Ω and 94.5 Ω to
the outer columns, 12.0 Ω to the inner one) and drives 0.932 of the kit
device. Joining the outer source terminals to an inner one in a copy of the
extracted netlist lifts the HARLO cell from 0.941 to 0.971 at tt. Extracted
straight from Magic's drawing, where each column is one contact area and not a
row of cuts, the kit's device shows no such pattern (10.6 Ω to 18.0 Ω). The
layout is not changed for this.

`make study` shows it: `studies/source_columns/run.sh` extracts the cell with
`signoff extract`, draws and extracts the kit's device in Magic, solves each
source path of both netlists and runs both, and the tied copy, beside the kit
device at tt. The figures above are from that run at commit 8780508.

## Passive bench

The bench `benches/harlo_pas.sp`, written from the size grid by
`benches/pas_deck.py`, runs every grid resistor and capacitor, extracted by
signoff with wiring resistance and capacitance, beside kit devices of the same
size. A resistor unit gets 1 V from R0 to R1 with R1 and its body on ground,
and the bench prints the ratio of the two currents. A capacitor's C0 is driven
at 1 kHz with each C1 held at 0 V through its own sense source, so that only
the C0 to C1 capacitance is compared. hvamp's feedback string
(`harlo_rrarray_w1p41_l406_s7_daaaaabaaaaad_nw`) is run as a divider, 9 V on
A10 with A0 and B1 joined, beside the same string of kit devices with each
unit's body on its lower end. The project's own rows in `signoff/harlo.toml`
hold each resistor between 0.98 and 1.0 of its kit devices, each capacitor
between 0.99 and 1.01, the divider within 0.02% of the kit string (the budget
for resistor heads and contacts in the plan's gain-error table) at every
corner, and every one of 30 mismatch samples of the divider inside hvamp's
gain window of 10.89 to 11.11. The table gives the ratios of
`signoff run signoff/harlo.toml` at commit e540c1c.

| cell | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| harlo_resxhigh_w0p35_l0p51_s1 | 0.9909 | 0.9921 | 0.9891 |
| harlo_resxhigh_w1p41_l406_s7_nw | 0.9994 | 0.9995 | 0.9993 |
| harlo_resxhigh_w1p41_l406_s7 | 0.9994 | 0.9995 | 0.9993 |
| harlo_resxhigh_w5p73_l240_s4_nw | 0.9983 | 0.9985 | 0.9979 |
| harlo_mim_w2_l2_n1 | 1.0081 | 1.0067 | 1.0100 |
| harlo_mim_w22p2_l22p2_n2 | 1.0025 | 1.0023 | 1.0029 |
| harlo_mim_w5_l12p5_n3 | 1.0046 | 1.0041 | 1.0054 |
| harlo_mim_w30_l30_n4 | 1.0019 | 1.0017 | 1.0021 |
| divider error of the feedback string | +0.0013% | +0.0011% | +0.0015% |

The resistors read low because Magic adds the resistance of the head
contacts, li and mcon to the kit model, whose head resistance holds part of
the same path. That is about 30 Ω, which is 1.1% of the shortest unit (about
3.3 kΩ at ff_hot) and 0.06% of hvamp's 576 kΩ unit. The row's floor of 0.98
leaves room for it and still fails a unit that loses a segment or takes the
model of another width.

Over mismatch the divider's spread agrees with a hand calculation from the
kit's coefficient. Each 58 µm segment of a 1.41 µm unit has σ(ΔR/R) =
4.64%·µm / √(1.41 µm × 58 µm) = 0.513%, a unit of seven 0.194%, and the
divider (1 + R3/R4) therefore (10/11) × 0.194% × √(1/10 + 1) = 0.185%.
`signoff sim signoff/harlo.toml pas --corner tt --samples 300` at commit
aa713a6 gave σ/mean = 0.183% and samples from 10.928 to 11.058. The 30 samples
of signoff's run give 0.135% and 10.956 to 11.026, a low draw of the spread.

The capacitors read high because Magic counts met4 over met3 as wiring
capacitance from C0 to C1 (84.03 aF/µm² of overlap and up to 70.52 aF/µm of
met4 edge), although on silicon the top plate lies between the two metals at
the potential of met4. A met4 sheet over the whole plate added 4.3% to 4.8%
to every grid cell at tt, so met4 now covers only the via3 row along one edge.
The wiring that Magic adds is the same at every corner, so the ratio is
highest at ff_hot, where the kit's capacitance is low. `harlo_mim_w2_l2_n1`
has the least room: its via3 and met4 add 75.02 aF against 1% of 7.517 fF,
75.17 aF. These contacts of the 2 µm plate were extracted with
`signoff extract` and run in ngspice outside signoff with the kit's ll section
(the capacitance of ff_hot) at commit b292c90, each checked in both DRC decks:

| met4 of the 2 µm plate | C0 to C1 wiring (aF) | ratio at ll | DRC |
| --- | --- | --- | --- |
| pad with a 0.33 µm tab out across the top edge, 0.185 µm beyond the bottom plate (the template) | 75.02 | 1.00998 | clean |
| the same, with a 0.5 µm C1 bar below the bottom plate (commit 53e4101) | 76.06 | 1.01012 | clean |
| the pad alone | 56.18 | 1.00747 | m4.4a, 0.109 µm² |
| the pad and the tab up to the edge of the bottom plate | 72.32 | 1.00962 | m4.4a, 0.180 µm² |
| a 0.33 µm by 0.73 µm strip inside capm, no tab | 94.45 | 1.01256 | clean |
| a 0.49 µm square inside capm, no tab | 88.65 | 1.01179 | clean |
| a strip over a full row of four via3, no tab | 167.43 | 1.02227 | clean |
| a 0.30 µm tab, 0.225 µm beyond the bottom plate | 75.24 | 1.01001 | clean |
| the 0.33 µm tab, 0.30 µm beyond the bottom plate | 76.50 | 1.01018 | clean |
| a 0.30 µm tab up to an arm 1 µm above the bottom plate, running left past its corner | 85.67 | 1.01140 | clean |

m4.4a asks for 0.24 µm² of met4. Kept inside capm, all of it is overlap and
each of its edges fringes onto the plate. The tab puts a quarter of that area
beyond the bottom plate, where only the fringe from the plate's own edge
reaches it. Any met4 beyond the top edge and over its length adds coupling,
whether it lies close to the edge or 1 µm away, so the tab is as short as
m4.4a allows.

Magic gives the capm layer no resistance, so the top plate's series
resistance in the extraction is that of the via3, 4.5 Ω each, and of the met4.
The real part of each cell's impedance from C0 to C1 at 1 MHz, from the same
netlists, is 4.63 Ω for `harlo_mim_w2_l2_n1`, 1.25 Ω for
`harlo_mim_w22p2_l22p2_n2`, 0.40 Ω for `harlo_mim_w5_l12p5_n3` and 1.18 Ω for
`harlo_mim_w30_l30_n4`, the same within 0.02 Ω at the three sections. The
kit's model has no resistance, so the spread of current across a plate is not
modelled by either.
