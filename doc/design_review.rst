Design review findings
======================

The plan of HARLO and hvamp was reviewed once before design work began, and a
second review of the plan and the specification added two cases. Row 8 was
found in the first sign-off runs of the library, rows 9 to 12 by a
schematic-level trial of the plan's topology, and rows 13 to 15 by the review
of the layout plan, which began with a schematic trial that carried the
string's extracted well capacitance, and row 16 by a transient run that held
VIN at the first DAC codes. Each row
below gives the failing case in short, its severity, the fix taken into the
plan or the design, and the test or run that covers it. A finding whose test
belongs to a later release names that release, and its row stays in
``signoff/pending`` until the test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nfet cascode holding about 8.5 V in the floating mirror's reference
       makes body current 1.3 to 2.8 times its channel current, and the 1:10
       output copies it, so IDDHV came out at 31 to 77 µA against 15 µA.
     - high
     - No nfet whose current is copied or reaches VSS holds more than about
       4 V, no pfet more than about 5 V unless its n-well is on its own
       source. Output and reference branches use the MP1, MP2, MNC2, MNC1,
       MN16 stack at 7 µA, and IDDHV is budgeted from terminal currents.
     - The iddhv row of ``signoff/hvamp.toml`` at the four corners, the
       fourth at IBIAS +20 %, and the project's iddhv_ibias_high row at
       IBIAS +20 % at the other three, met on the schematic, and
       its iref_flat row, which holds the reference current within 2 % across
       the sweep. ``tests/test_sizing_hvamp.py`` holds the sizing code's
       reference current within 2 % across VOUT and its IDDHV within 15 µA.
       The crossing study (``doc/crossings.rst``) gives 7.0 µA at
       IBIAS −20 % and 10.3 µA at IBIAS +20 % (tt). The SOA check prints the
       largest body-to-channel current ratio of any transistor at every
       corner: MP2's, 0.81 to 0.92 at the output floor with VDDHV = 10.5 V,
       which returns to MP2's own source. Open for the layout (release 0.3)
       as ``hvamp:spec:iddhv``.
   * - 2
     - With the whole loop inside hvamp and no port between the string and
       the input, no Tian probe can cut the loop, so neither the pm row nor
       the Miller fault can be judged.
     - high
     - FB and INN are ports. The parent straps them, benches join them with a
       0 V source, and the loop bench puts its probe between them.
     - The ports are listed in ``signoff/hvamp.toml``. The loop bench
       (``blocks/hvamp/benches/hvamp_loop.sp``) puts its Tian probe between FB and INN and
       meets the pm row on the schematic at four corners and three levels
       (67.5° at worst, commit aee64d4). ``make loop-hand`` holds the
       small-signal model to the bench at tt. Open for the extraction
       (release 0.3) as ``hvamp:spec:pm``.
   * - 3
     - The body capacitance of each string unit sits across the unit, and the
       Miller taps at 4/11 and 8/11 add zeros near 11 and 15 kHz, so the
       phase margin stays between 73° and 85° even with CC halved and the
       planted fault cannot fail.
     - high
     - Phase margin is taken from a simulation of the tapped network. CC is
       set from a sweep for 60° to 65° at the worst corner and never lowered
       to make the fault show. The sweep of ``blocks/hvamp/loop_model.py`` chose
       2.3 pF per capacitor, which the crossing of row 2.2 set, and with the
       layout's node capacitance (row 13) it chooses 3.4 pF.
     - The ``miller_half`` fault of ``signoff/hvamp.toml`` halves CC to
       1.7 pF and fails the pm row at the crossing at every level (47.5° to
       48.3°) and at ff_hot at 9.0 V (54.6°), commit aee64d4.
       ``studies/hvamp_cc/run.py`` runs the loop bench at 3.2 pF to 3.5 pF
       and at CC/2.
   * - 4
     - laygo2 0.6.9 writes GDS only through gdspy, which drops instance
       transforms and arrays and port labels, so its GDS cannot match the
       klayout.db path and carries no labels for LVS.
     - medium
     - laygo2 gives the grids, templates and placement; its database is
       translated to klayout.db, which writes the GDS on both paths.
     - ``tests/test_backends.py``: every grid cell through both paths, and a
       cell with R0, MX, MY and R180 instances, with an empty XOR. Runs in CI.
   * - 5
     - The kit's Vt mismatch coefficients were read as pair values. With
       600 µm² input pfets and 200 µm² load nfets the 3σ output offset is
       34 to 35 mV against 29 mV.
     - medium
     - About 1000 µm² per input pfet (50/20) and 500 µm² per load nfet, for
       about 25 mV at 3σ.
     - ``tests/test_sizing_hvamp.py`` refuses the old sizes and passes the
       chosen ones. The stretch row offset runs over 30 samples and misses
       on the schematic (mean ± 3σ of −33.7 mV to 36.5 mV), because the
       figure also holds the string's gain mismatch at 4.75 V; the first
       stage's part is 25.4 mV at 3σ in the sizing code. signoff refuses a
       pending row for a stretch row, so the miss is named in a comment of
       ``signoff/pending``.
   * - 6
     - A DAC ending at 0.82 V needs a gain of at least 10.976 to reach 9.0 V,
       and about 16 % of parts would stop short. Corners carry no mismatch,
       so no corner run shows it.
     - medium
     - The dc sweep runs VIN from 0 V to 0.9 V, vout_mc_low and vout_mc_high
       hold the range in every sample, and the DAC must reach a top code
       high enough for the slowest passing part (second review, case 1).
     - The vout_mc_low and vout_mc_high rows, met on the schematic in all 30
       samples (0.076 V and 9.838 V at worst). Open for the layout
       (release 0.3) as ``hvamp:spec:vout_mc_low`` and
       ``hvamp:spec:vout_mc_high``.
   * - 7
     - A deep n-well ring is an n+ ring and a p+ ring that never touch, and an
       n+ ring sits in its own pfets' n-well, so a check of "one tap polygon
       with one hole, no well inside" rejects correct rings.
     - medium
     - The ring check judges each implant on its own (tap under psdm, tap
       under nsdm), each closed with one hole, with the guarded diffusion in
       the innermost hole, the n+ tap on n-well, the deep n-well's edge under
       the n-well, and inside a p+ ring only n-wells tied to another net.
     - ``harlo/checks/rings.py`` with ``tests/test_rings.py``, and the four
       gap patches (p+ tap ring, n+ tap ring, deep n-well n-well ring, deep
       n-well inner p+ ring) as ``[[fault]]`` entries of
       ``signoff/harlo.toml``, each caught by ``make ring-check``.
   * - 2.1
     - A part at the low edge of the gain window (10.89) reaches only
       8.995 V from a DAC top code of 0.826 V, and 8.970 V with a −25 mV
       offset. The stated 0.82 V gives 8.93 V.
     - medium
     - The DAC must reach at least 0.830 V after its own errors, which is
       9.029 V divided by 10.89. ``doc/hvamp.rst`` states it in the VIN row.
     - The project's rows vout_top and vout_top_mc: VOUT at VIN = 0.830 V is
       9.077 V or more in all 30 samples on the schematic. Open for the layout
       (release 0.3) as ``hvamp:spec:vout_top_mc``.
   * - 2.2
     - Resistors and MIM capacitors vary apart, so high R with low C at
       −40 °C and IBIAS +20 % raises the crossover to about 0.81 of the
       inverting-input pole, about 51° of margin, and no listed corner runs
       the loop bench there.
     - medium
     - The loop bench also runs at high res with low cap at −40 °C with IBIAS
       at +20 %, and CC is chosen so that this case holds 55° too.
     - signoff's corners take res and cap apart, so the crossing is the
       fourth corner of ``signoff/hvamp.toml`` (res_high_cap_low_cold) and
       every row holds there on the schematic, the pm row with 67.5°
       (commit aee64d4). The kit's res_xhigh_po loses its temperature
       coefficient in ngspice; the small-signal model puts it back and still
       gives 66.0° at the chosen CC, and 55.8° with the layout's node
       capacitance. The crossing study (``doc/crossings.rst``) runs the same
       case at IBIAS 1.0 µA and gives 68.5°. Open for the extraction
       (release 0.3) as ``hvamp:spec:pm``.
   * - 8
     - A tap ring signed off alone holds no device, and signoff's LVS refuses
       a schematic without one, so the eight bare ring cells stood as
       permanent ``tool:`` rows in ``signoff/pending`` that would block every
       release.
     - medium
     - A ring is signed off around what it guards: the tap rings inside the
       transistor cells, the deep n-well ring around an nfet. The bare ring
       cells left the cell list of ``signoff/harlo.toml`` and the build.
     - The drc, lvs and pex rows of the eight transistor cells, and the ring
       check on every built GDS (``tests/test_rings.py``, which also requires
       that no bare ring is built). Runs in CI.
   * - 9
     - Plain dc sweeps of the schematic converge to false operating points
       near the long res_xhigh_po string (VOUT of −0.86 V, or 11.8 V on a
       10 V rail, with FB above 1 kV), and a bench that reads such a sweep
       reports nonsense as a figure.
     - high
     - Every bench reaches its operating points from a guided start: the dc
       bench by a slow VIN ramp, the loop, ac, psrr, step, start-up and
       ripple decks by a nodeset at their level. Each post script fails the
       run when a node of an operating point lies more than 0.1 V outside
       0 V to VDDHV or VOUT more than 0.1 V off its level, and when a node of
       a transient leaves the rails by more than 0.1 V (dc) or 0.5 V (step,
       start-up and ripple, where the Miller capacitors couple the string a
       few hundred millivolts below ground).
     - The rail and level checks of the post scripts in ``harlo/figures``
       and of ``blocks/hvamp/checks/crosscheck.py``, each with tests just past and
       just inside its limit; ``tests/test_hvamp_dc.py`` also fails a run
       holding the values of the false solution that was seen (VOUT 11.8 V,
       FB −1234 V). The checks run on every bench in CI.
   * - 10
     - The phase margin is lowest at VOUT = 9.0 V, where MP2 leaves
       saturation. With 2 pF per Miller capacitor the trial gave 54.6° at tt
       and 44.8° at the crossing.
     - high
     - CC comes from a sweep over the three levels and the crossing, not
       from the first review's 2 pF. ``blocks/hvamp/loop_model.py`` chose
       2.3 pF, and 3.4 pF once it held the layout's node capacitance
       (row 13).
     - The pm row at VOUT = 0.5, 4.75 and 9.0 V at the four corners, the
       fourth being the crossing: 9.0 V is the lowest level at every corner,
       and the worst is 67.5° (crossing) and 71.7° (ff_hot) on the
       schematic with 3.4 pF (commit aee64d4). Open for the extraction
       (release 0.3) as ``hvamp:spec:pm``.
   * - 11
     - VDDHV rejection at VOUT = 9.0 V is far below mid-range (12 dB to
       18 dB at 2 MHz against 36 dB to 38 dB, and 66 dB against 79 dB at
       1 kHz), so a ripple bench at mid code reports the best case.
     - medium
     - Every ripple figure is the worst of VOUT = 0.5, 4.75 and 9.0 V. The
       2 MHz path turned out to be MP1's current through the lag of the
       mirror gate PG1, not MP2's drain capacitance, so the bypass CB
       (1 pF, VDDHV to PG2) was added.
     - The psrr bench at three levels: 9.0 V is the worst level at every
       corner, 63.8 dB at 1 kHz (row psrr_hv_1k) and 23.6 dB at 2 MHz
       (stretch row psrr_hv_2meg; 18.0 dB without the bypass), commit
       aee64d4. The cross-check holds the 1 kHz figure to a ripple transient
       within 2 dB, and ``make psrr-hand`` holds the 2 MHz figure at tt to the
       hand calculation of the mirror-gate path within 3 dB. Open for the
       layout (release 0.3) as ``hvamp:spec:psrr_hv_1k``.
   * - 12
     - MNC2 holds 5.6 V at VOUT = 9.0 V with 17 % body current, not 4.9 V
       and 10 %, and its Vgs reaches 4.97 V near VOUT = 0 V, so VDDHV above
       about 11 V would take it past 5.5 V.
     - high
     - The budgets take the trial's figures, and the SOA check's stimuli
       include the largest VDDHV that the limiter allows (10.5 V).
     - The soa row, met on the schematic at the four corners by the
       command bench soa (``harlo/checks/soa.py``), whose dc ramp also runs
       at VDDHV = 10.5 V: MNC2's Vgs reaches 5.23 V to 5.25 V there at the
       output floor (4.99 V at 10.0 V, tt), a margin of 0.248 V at worst
       (commit aee64d4).
       The planted fault cascode_gate_vddhv fails the row at every corner.
       ``make soa-hand`` holds MNC2's 5.6 V at VOUT = 9.0 V and MP2's drops
       from the sizing code to the SOA check's record. Open for the layout
       (release 0.3) as ``hvamp:spec:soa``.
   * - 13
     - Magic extracts 141 fF from each string unit's n-well to the substrate,
       which the loop model did not hold. With that capacitance on every R3
       well node the schematic's phase margin fell to 55.9° (tt), 57.2°
       (ss_cold), 55.4° (ff_hot) and 46.1° at the crossing, each at
       VOUT = 9.0 V, so the layout as first planned would fail the pm row
       after extraction.
     - high
     - The remedy was chosen before drawing, on the schematic with an
       estimate of every net's capacitance to the substrate
       (``blocks/hvamp/estimate.py``, 154 fF to 182 fF on the string nodes).
       Of larger Miller capacitors, lead capacitors across the R3 units,
       smaller wells, shared wells and wells on the units' upper ends, the
       Miller capacitors carry it alone: CC went from 2.3 pF to 3.4 pF per
       capacitor (two 29 µm plates). The loop model holds the estimate and
       chooses CC with it.
     - The string study (``blocks/hvamp/studies/string``, ``make study``):
       58.7° at the crossing and 66.2° at the worst sign-off corner with the
       estimate. ``make loop-hand`` holds the model to the loop bench on the
       estimate netlist at tt, and ``make string-caps`` holds the estimate of
       the string cell to Magic's extraction of it node by node within 15 %.
       The pm row on the extracted netlist is release 0.3
       (``hvamp:spec:pm``).
   * - 14
     - The plan offered 0.69 µm string units as half the area with √2 more
       mismatch. At equal resistance such a unit is about 199 µm long, a
       quarter of the area, with twice the mismatch: a gain σ near 0.38 %,
       about 0.94 % at the worst of 30 samples, which leaves the ±1 % window
       with the other terms.
     - medium
     - The candidate was dropped, and the unit keeps 1.41 µm by 406 µm.
     - None needed beyond the gain_mc rows, which a narrower unit would
       fail.
   * - 15
     - The plan spaced every n-well on another net by hvnwell.8 (2.0 µm). The
       first stage's deep n-well must keep nwell.7 (4.5 µm, the kit's
       KLayout deck) from every n-well on another net, such as the FB-end
       string unit's well at the band boundary, and a second deep n-well
       keeps dnwell.3 (6.3 µm).
     - medium
     - HARLO's spacing code takes the largest rule that applies to each pair
       of wells, and the layout generator places with it.
     - ``tests/test_spacing.py``, whose neighbour just inside 4.5 µm is
       refused, and hvamp's drc in signoff once the block is drawn
       (release 0.3).
   * - 16
     - VOUT oscillates with VIN held at 0 V or the next code (ss_cold,
       res_high_cap_low_cold).
     - low
     - None, since it lies below the 0.5 V output range (hvamp description,
       sections Ports and DC figures).
     - No bench checks it.
