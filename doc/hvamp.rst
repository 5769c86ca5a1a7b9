hvamp
=====

hvamp is a non-inverting amplifier with a resistor-set gain of 11. It lifts
the output of the resistor-string DAC to 0.5 V to 9.0 V from the 10 V charge
pump rail and drives the quadrature-compensation electrodes of the gyroscope.
One DAC step of 2.6 mV gives 28.6 mV at the output. The schematic
(release 0.2) meets every dc row, the phase margin and the bandwidth of the
specification at the three corners and at a fourth corner of high res and
low cap at −40 °C, and the dc rows in 30 mismatch samples. The layout is
release 0.3. The schematic also meets the ripple and start-up rows at every
corner and output level, both stretch rows of supply rejection and the SOA
row, and the dc and loop rows at the seven crossings of ``doc/crossings.rst``.
The stretch row offset is missed. ``signoff run signoff/hvamp.toml`` ends in
``SIGNOFF OPEN`` at commit a08a9e8, and the open items are listed in
``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - VIN
     - input
     - VDD
     - DAC output, 0 V to at least 0.830 V (see below)
   * - VOUT
     - output
     - VDDHV
     - 0.5 V to 9.0 V into 10 pF
   * - FB
     - output
     - VDD
     - feedback tap of the resistor string (VOUT/11)
   * - INN
     - input
     - VDD
     - inverting input of the first stage
   * - IBIAS
     - input
     - VDD
     - 1 µA sunk into a diode-connected nfet
   * - VDD
     - supply
     -
     - 3.3 V ±10 %
   * - VDDHV
     - supply
     -
     - 10.0 V from the charge pump, 2 MHz ripple
   * - VSS
     - ground
     -
     - substrate and every p-tap

FB and INN are joined by a short strap in the parent cell. Every bench but
the loop bench joins them with a 0 V source, and the loop bench puts its Tian
probe between them.

Schematic
---------

The schematic is ``blocks/hvamp/hvamp.spice``, written by
``python -m blocks.hvamp.sizing --netlist blocks/hvamp/hvamp.spice`` from the
device table of the sizing code. It holds kit devices only:
nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po of 1.41 µm and 0.35 µm and
cap_mim_m3_1. A transistor line carries the finger width, the length and
``m`` equal to its finger count, as the layout's extraction will, and also
``mult`` equal to ``m``. The kit's models scale a device's threshold mismatch
with ``mult``, whereas ngspice's ``m`` copies a device together with its one
mismatch draw, so without ``mult`` a schematic of many fingers shows the
mismatch of one finger. netgen drops ``mult`` when it compares.

The first stage runs on VDD. IBIAS is sunk into the diode MNB0, and MNB1
mirrors it into the pfet diode MPB0, whose gate PB sets the 0.5 µA tail MPT
and the 1 µA feed MPB1 of the VCASC diode MNBC. The input pair MPIP (VIN) and
MPIN (INN) is 50/20 per device with its n-well on the tail. Its load is the
nfet mirror MNLD, MNLX of 25/20 per device, and the load's output X drives
MN16.

The second stage is the stack MP1, MP2, VOUT, MNC2, MNC1, MN16 from VDDHV to
VSS at 7 µA. MP1 is the output of a floating pfet mirror of ratio 1:7. MP2
is its cascode, in an n-well tied to its own source, so the body current that
it draws when it holds 8.4 V at VOUT = 0.5 V stays in the branch. MNC2 has
its gate on VMID, VDDHV halved by the res_xhigh_po divider RM1, RM2 of about
20 MΩ, and MNC1 on VCASC. The reference of the floating mirror is the same
stack at 1 µA: the diodes MP1R and MP2R (own n-well), the cascodes MNC2R at
VMID and MNC1R at VCASC, and the sink MNR mirrored from MNB0. The diodes
MN17 to MN20 in series keep MN16's drain within four diode drops of VSS
when MN16 is off. The bypass CB, one 22.2 µm plate of cap_mim_m3_1 (1 pF)
with its bottom plate on VDDHV, holds the cascode gate PG2 to VDDHV at high
frequency. It holds about 2.3 V, and the section Supply rejection gives its
reason.

The feedback string is eleven res_xhigh_po units of 1.41 µm by 406 µm in
seven segments, each unit in its own n-well on its lower end: R4 from VSS to
FB and R3_1 to R3_10 from FB to VOUT. The Miller capacitors CC1 (VOUT to M2),
CC2 (M2 to M1) and CC3 (M1 to X) are 2.3 pF each, two 23.83 µm plates, with
the taps M1 and M2 at 4/11 and 8/11 of VOUT and each bottom plate on the lower
impedance node. The value comes from the phase-margin sweep of the section
Loop stability.

.. list-table:: Devices (``python -m blocks.hvamp.sizing``): W is the finger width, m the finger count
   :header-rows: 1

   * - Device
     - Model
     - W (µm)
     - L (µm)
     - m
     - Current (µA)
     - Role
   * - MNB0, MNB1, MNR
     - nfet_g5v0d10v5
     - 4
     - 4
     - 2
     - 1
     - IBIAS diode, pfet bias sink, floating mirror sink
   * - MPB0, MPB1
     - pfet_g5v0d10v5
     - 4
     - 4
     - 2
     - 1
     - pfet bias diode, VCASC feed
   * - MPT
     - pfet_g5v0d10v5
     - 4
     - 4
     - 1
     - 0.5
     - first-stage tail
   * - MNBC
     - nfet_g5v0d10v5
     - 1
     - 8
     - 1
     - 1
     - VCASC diode
   * - MPIP, MPIN
     - pfet_g5v0d10v5
     - 12.5
     - 20
     - 4
     - 0.25
     - input pair
   * - MNLD, MNLX
     - nfet_g5v0d10v5
     - 12.5
     - 20
     - 2
     - 0.25
     - first-stage load
   * - MN16
     - nfet_g5v0d10v5
     - 17.5
     - 2
     - 4
     - 6.5
     - second stage
   * - MNC1, MNC2
     - nfet_g5v0d10v5
     - 10
     - 1, 2
     - 7
     - 6.5
     - lower and upper output cascode
   * - MP2
     - pfet_g5v0d10v5
     - 4
     - 4
     - 7
     - 7.2
     - output pfet cascode, own n-well
   * - MP1
     - pfet_g5v0d10v5
     - 10
     - 2
     - 7
     - 7.2
     - floating mirror output
   * - MN17 to MN20
     - nfet_g5v0d10v5
     - 1
     - 1
     - 1
     - 0
     - drain clamp of MN16
   * - MP1R, MP2R
     - pfet_g5v0d10v5
     - 10, 4
     - 2, 4
     - 1
     - 1.03
     - floating mirror reference diodes
   * - MNC2R, MNC1R
     - nfet_g5v0d10v5
     - 10
     - 2, 1
     - 1
     - 1
     - reference cascodes
   * - R4, R3_1 to R3_10
     - res_xhigh_po_1p41
     - 1.41
     - 7 × 58
     -
     -
     - feedback units of 0.600 MΩ
   * - RM1, RM2
     - res_xhigh_po_0p35
     - 0.35
     - 4 × 350
     -
     -
     - VMID divider, 10.3 MΩ each
   * - CC1 to CC3
     - cap_mim_m3_1
     - 23.83
     - 23.83
     - 2
     -
     - Miller capacitors, 2.3 pF each

Body current
------------

The 10.5 V devices draw impact-ionisation current from drain to body. The
bench ``benches/kit_body.sp`` holds kit devices at the gate voltage of their
target current and reads body and source terminal currents over |Vds| of 3 V
to 9.5 V. ``python -m harlo.sizing.body --refit`` runs it at tt and writes
``harlo/sizing/body_points.csv``, and the sizing code fits
ratio = A · V · exp(−B / V) to each geometry. The fit reads, in percent of the
channel current:

.. list-table:: Body current over channel current (``python -m harlo.sizing.body``)
   :header-rows: 1

   * - Device
     - 4 V
     - 5 V
     - 6 V
     - 7 V
     - 8 V
   * - nfet 10/2 at 1 µA
     - 1.7
     - 9.6
     - 32
     - 76
     - 150
   * - nfet 10/1 at 1 µA
     - 1.7
     - 11
     - 40
     - 103
     - 214
   * - pfet 20/4 at 10 µA
     - 0.10
     - 0.96
     - 4.5
     - 14
     - 34
   * - pfet 4/4 at 1 µA
     - 0.12
     - 1.1
     - 5.0
     - 15
     - 36

The nfet points lie within 0.84 to 0.94 of the kit values quoted in the HARLO
architecture (Technology), and the pfet 20/4 points within 0.69 to 0.83. The
pfet model bins its impact ionisation: with 2 µm ≤ L < 4 µm it is absent for
W of 4 µm and more (0.03% at 8 V for 10/2, where the model's gate-induced
drain leakage is the larger body current) and several times the channel
current already at 3.5 V for W = 2 µm. MP2 and MP2R are therefore drawn at
L = 4 µm, a bin whose body current follows the measured trend, and not at a
length where the model shows none. MP1 holds about 1.1 V, where no bin draws
body current.

Every nfet whose current is copied or reaches VSS holds at most 4.3 V
(MNC2R, 3% body current, which raises the reference and with it the output
branch by 3%). MNC2 holds 5.6 V at VOUT = 9.0 V with 21% body current, which
flows from VOUT to VSS and costs no VDDHV current. MP2 holds 8.4 V at
VOUT = 0.5 V with 47% body current into its own source.

Operating point
---------------

The sizing code solves the operating point with an EKV model whose
constants were fitted to the kit's tt operating points (vgs within 13 mV,
gm/Id within 7%), a body factor of 0.73 V^½ and the fitted body current. The
table compares it with the dc bench at tt and VIN = 0.4316 V, both ramps
averaged (``signoff run signoff/hvamp.toml`` at commit f2653f4).

.. list-table:: Operating point at tt, VOUT = 4.75 V
   :header-rows: 1

   * - Node or branch
     - Sizing code
     - dc bench
   * - X (gate of MN16)
     - 0.803 V
     - 0.803 V
   * - TAIL
     - 1.483 V
     - 1.497 V
   * - N16 (drain of MN16)
     - 0.342 V
     - 0.356 V
   * - N2 (between MNC1 and MNC2)
     - 3.361 V
     - 3.372 V
   * - P1 (between MP1 and MP2)
     - 8.902 V
     - 8.908 V
   * - PG1, PG2
     - 8.902 V, 7.656 V
     - 8.914 V, 7.684 V
   * - VMID, VCASC
     - 5.000 V, 1.236 V
     - 5.007 V, 1.247 V
   * - floating mirror reference
     - 1.032 µA
     - 1.014 µA
   * - IDDHV
     - 8.74 µA
     - 8.60 µA

IDDHV is the output branch (7 times the reference), the reference itself and
the divider's 0.48 µA. It is read from the VDDHV source's terminal current.

DC figures
----------

The dc bench ``blocks/hvamp/benches/hvamp_dc.sp`` loads VOUT with 10 pF, joins FB and INN
with a 0 V source, and feeds VDD, VDDHV and IBIAS from the corner. It starts
from a guided operating point at VIN = 0.4316 V, lets VIN fall to 0 V, rise
to 0.9 V in 18 ms and fall back to 0 V in 18 ms, and writes every node to
``dc.raw``. ``python -m blocks.hvamp.figures.dc`` reads each ramp at the DAC
codes (0 V to 0.8996 V in 2.6 mV steps) and averages the two, which cancels
the loop's lag of about 1 mV. It fails the run when any node leaves 0 V to
VDDHV by more than 0.1 V, when a ramp misses part of the DAC range, or when
the two ramps differ by more than 10 mV inside VOUT = 0.5 V to 9.0 V.

A dc sweep of the same circuit under signoff's ngspice settings
(``ngbehavior=hsa``) jumped at VIN = 0.239 V from VOUT = 2.66 V to a false
solution with VOUT = 11.8 V, P1 above VDDHV and FB at −1234 V, and stayed
there, also with a ten times finer step. The transient ramp cannot reach such
a state. Where VIN meets 0 V the output sits on its floor, and at ss_cold it
leaves the floor with a few cycles of ringing of about 50 µs period, in which
the string taps swing to 65 mV below ground. That region lies below the DAC
range and outside the figures, and the section Loop stability looks at it.

The figures are gain_min and gain_max (incremental gain over windows of 16
DAC codes with both ends inside VOUT = 0.5 V to 9.0 V), vout_min and vout_max
(the ends of the run of windows around 4.75 V whose gain lies within 10.89
to 11.11), iddhv_max_ua, offset_out_mv (VOUT at VIN = 4.75/11 V minus 4.75 V),
vout_top (VOUT at VIN = 0.830 V), iref_dev_pct (the largest change of the
floating mirror's reference current, read from MP1R's drain current, against
its value at mid-range), iref_ua and hyst_mv.

.. list-table:: DC figures on the schematic (``signoff run signoff/hvamp.toml`` at commit a08a9e8)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - res_high_cap_low_cold
     - 30 samples at tt
   * - gain_min (V/V)
     - ≥ 10.89
     - 10.9945
     - 10.9948
     - 10.9931
     - 10.9954
     - 10.944 to 11.036
   * - gain_max (V/V)
     - ≤ 11.11
     - 10.9994
     - 10.9996
     - 10.9990
     - 10.9998
     - 10.949 to 11.041
   * - vout_min (V)
     - ≤ 0.5
     - 0.031
     - 0.058
     - 0.089
     - 0.059
     - 0.027 to 0.073
   * - vout_max (V)
     - ≥ 9.0
     - 9.894
     - 9.895
     - 9.893
     - 9.894
     - 9.838 to 9.938
   * - vout_top (V)
     - ≥ 9.0
     - 9.129
     - 9.129
     - 9.129
     - 9.129
     - 9.077 to 9.170
   * - iddhv_max_ua (µA)
     - ≤ 15
     - 8.63
     - 8.44
     - 8.92
     - 10.08
     - 7.55 to 9.35
   * - iddhv_max_ua, IBIAS 1.2 µA (µA)
     - ≤ 15
     - 10.26
     - 10.07
     - 10.57
     -
     -
   * - iref_dev_pct (%)
     - ≤ 2
     - 0.003
     - 0.074
     - 0.001
     - 0.063
     - 0.001 to 0.013
   * - offset_out_mv (mV)
     - 3σ ≤ 29 (stretch)
     - −0.09
     - 0.03
     - −0.18
     - −0.26
     - mean 1.39, σ 11.70

vout_max is the end of the sweep at VIN = 0.8996 V in every run: the gain
holds up to 9.89 V, because near the top the output branch has to source only
the string's 1.5 µA. The IBIAS 1.2 µA row is not run at
res_high_cap_low_cold, whose own run is at 1.2 µA. Adding the bypass CB changed
the mismatch samples, because the same seeds now draw different values: at
commit f2653f4, before it, the 30 samples gave gain_min down to 10.954,
vout_max down to 9.847 V and an offset σ of 12.48 mV.

The planted fault ``r3_unit_dropped``
(``tests/faults/hvamp_r3_unit_dropped.patch``) drops the tenth unit of R3,
so that nine units stand over R4 and the gain falls to 10. It fails the
gain_min row (``signoff run signoff/hvamp.toml`` at commit a08a9e8).

Offset
------

The first stage alone gives an input-referred σ of 0.77 mV in the sizing
code (12 mV·µm over √1000 µm² for each input pfet and 8.2 mV·µm over
√500 µm² for each load nfet, the load referred through gm(load)/gm(input) of
1.06), which is 25.4 mV at 3σ at the output against 29 mV. The 600 µm² and
200 µm² of the first plan give 1.11 mV and are refused. The figure that the
bench reports, VOUT − 11 · VIN at mid-range, also holds the gain's mismatch
times 4.75 V: the string's σ of 0.185% makes 8.8 mV of σ alone, so the sizing
code expects 12.2 mV of σ and 36.6 mV at 3σ. The 30 samples give a σ of
11.70 mV and mean ± 3σ of −33.7 mV to 36.5 mV (commit a08a9e8), so the
stretch row offset misses on the schematic. The row gates nothing and stays printed on every
run; a smaller σ needs longer or wider string units.

Hand calculation against the bench
----------------------------------

``make hvamp-hand`` runs ``python -m blocks.hvamp.checks.dc_hand`` on the run
folders that ``signoff run signoff/hvamp.toml`` leaves and fails when a pair
disagrees beyond its tolerance.

.. list-table:: Sizing code against the dc bench (commit f2653f4)
   :header-rows: 1

   * - Figure
     - Sizing code
     - dc bench
     - Tolerance
   * - IDDHV at tt
     - 8.74 µA
     - 8.63 µA
     - 15%
   * - gain at tt
     - 11.000
     - 10.997
     - 0.5%
   * - VOUT at VIN = 0.830 V at tt
     - 9.130 V
     - 9.129 V
     - 0.5%
   * - floating mirror reference at tt
     - 1.032 µA
     - 1.014 µA
     - 10%
   * - gain σ over 30 samples
     - 0.185%
     - 0.181%
     - factor 1.4
   * - σ of VOUT − 11 · VIN at 4.75 V
     - 12.2 mV
     - 12.5 mV
     - factor 1.4

Known limits
------------

The reference current is read from the schematic's device MP1R
(``@m.xdut.xmp1r...[id]``). An extracted netlist renumbers its devices, so at
release 0.3 the row iref_flat needs a probe that the extraction keeps.

The schematic's transistors carry no drain and source areas, so their
junction capacitance appears only in the extracted netlist (release 0.3).
The 2 MHz ripple figures and the step's overshoot are the figures that such
capacitance on VOUT, P1 and X can move.

DAC interface
-------------

The DAC's top code must be at least 0.830 V after the DAC's own errors. A
part at the low edge of the gain window (10.89) with the budgeted 3σ output
offset of 29 mV needs (9.0 V + 29 mV) / 10.89 = 0.829 V to reach 9.0 V, and
the 0.826 V of the first plan leaves such a part at 8.97 V. The dc bench
sweeps VIN to 0.9 V, so vout_max measures the amplifier alone and the
interface figure is checked apart from it.

Loop stability
--------------

The loop bench (``blocks/hvamp/benches/hvamp_loop.sp``) breaks the loop between FB and
INN with a Tian probe, a 0 V source from FB to INN and a current source into
FB. One ac run drives the voltage source and a second the current source.
With Tv = −v(FB)/v(INN) of the first run and Ti = −1/i(vprobe) − 1 of the
second, the loop gain is T = (Tv · Ti − 1)/(Tv + Ti + 2), which holds the
string's loading of the input and the input's loading of the string. The
bench runs at VOUT = 0.5 V, 4.75 V and 9.0 V (the ``at`` of the pm row) with
VIN = VOUT/11, from a nodeset at that level. Its post script
(``python3 -m blocks.hvamp.figures.loop``) fails the run when a node of the
operating point lies more than 0.1 V outside 0 V to VDDHV or VOUT more than
0.1 V from its level, and prints pm_deg, ugf_hz and the gain margin gm_db.
Where |T| crosses 1 more than once, the crossing with the least phase margin
is reported. The closed-loop bench (``blocks/hvamp/benches/hvamp_ac.sp``) drives VIN with
FB and INN joined at the same three levels and prints bw_hz, the smallest
−3 dB frequency against the low-frequency gain, and peaking_db, the largest
peaking.

Resistors and MIM capacitors vary apart in the kit, and high res with low
cap at −40 °C and IBIAS at +20 % brings the crossover closest to the
inverting-input pole. signoff's sky130 corners take the res and cap sections
separately, so ``signoff/hvamp.toml`` adds this case as the corner
res_high_cap_low_cold (tt transistors, VDD 3.3 V), and every row, the pm row
among them, holds there.

Small-signal model
~~~~~~~~~~~~~~~~~~

``blocks/hvamp/loop_model.py`` is the tapped network as a nodal admittance model:
the input pair with its mirror load and tail, MN16 with the two nfet
cascodes, the floating mirror's output pair MP1 and MP2, the eleven string
units as seven segments each with the kit's poly-to-substrate capacitance on
the unit's lower node, the Miller stack with its taps at 4/11 and 8/11 of
VOUT, and the 10 pF load. It reads the loop gain through the same Tian probe
as the bench. Transconductances come from the sizing code's EKV model at the
corner's temperature and IBIAS, with kp following temperature to an exponent
fitted to the kit's gm at −40 °C and 125 °C (−1.5 for the nfet, −0.5 for the
pfet). Gate capacitances, output conductances and the drain's share of the
gate charge come from the kit's tt operating point at VOUT = 4.75 V. MP2 is
modelled in triode where its drop falls below four thermal voltages.

Two properties of the kit set the model's accuracy:

- The L = 20 µm input pair and load have transit frequencies below 1 MHz.
  In the kit's quasi-static charge model the drain takes 28 % (pfet) to 34 %
  (nfet) of the gate charge, which feeds each gate forward to its drain and
  puts a right-half-plane zero near gm/(0.28 Cgg) ≈ 1.7 MHz at tt. It costs
  about 3° of phase margin at the crossover, and the model carries it.
- The kit's res_xhigh_po body depends on its own voltage, so ngspice treats it
  as a behavioural resistor and does not apply the model's tc1 and tc2. Every
  simulation of the kit therefore holds a string unit at 600.0 kΩ (tt),
  690.0 kΩ (res high) or 509.9 kΩ (res low) at any temperature. The silicon's
  own coefficient would raise the string by a further 18 % at −40 °C. The
  model follows the simulator by default and repeats the crossing with the
  coefficient in place, and the choice of CC must hold 55° in both.

The sweep (``python -m blocks.hvamp.loop_model``, commit 128d7d9) gives the
smallest phase margin over the three levels:

.. list-table:: Phase margin of the model against CC per capacitor
   :header-rows: 1

   * - CC
     - worst of tt, ss_cold, ff_hot
     - crossing as simulated
     - crossing with the string's tc
   * - 1.8 pF
     - 56.6° (ff_hot, 9.0 V)
     - 49.6°
     - 47.4°
   * - 2.0 pF
     - 59.7° (ff_hot, 9.0 V)
     - 53.2°
     - 51.1°
   * - 2.1 pF
     - 61.1° (ff_hot, 9.0 V)
     - 54.8°
     - 52.7°
   * - 2.2 pF
     - 62.3° (ff_hot, 9.0 V)
     - 56.3°
     - 54.2°
   * - 2.3 pF
     - 63.5° (ff_hot, 9.0 V)
     - 57.6°
     - 55.6°
   * - 2.4 pF
     - 64.5° (ff_hot, 9.0 V)
     - 58.9°
     - 56.9°
   * - 2.5 pF
     - 65.5° (ff_hot, 9.0 V)
     - 60.0°
     - 58.1°

The smallest CC whose worst corner lies within 60° to 65° and whose crossing
holds 55° in both forms is 2.3 pF, two plates of 23.83 µm. The crossing,
not the corners, sets the choice: 2.1 pF and 2.2 pF already put the worst
corner inside the band.

Loop bench at the chosen CC
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/hvamp.toml`` at commit a08a9e8, with the bypass CB,
gives on the schematic:

.. list-table:: Phase margin, crossover and gain margin at VOUT = 0.5 / 4.75 / 9.0 V
   :header-rows: 1

   * - Corner
     - pm_deg
     - ugf_hz
     - gm_db
   * - tt
     - 64.8 / 64.8 / 64.1
     - 71.1 / 71.1 / 67.1 kHz
     - 14.4 / 14.1 / 13.5
   * - ss_cold
     - 66.1 / 66.1 / 65.4
     - 73.8 / 73.4 / 69.4 kHz
     - 15.3 / 15.1 / 14.5
   * - ff_hot
     - 63.6 / 63.7 / 63.3
     - 64.9 / 65.9 / 62.1 kHz
     - 13.9 / 13.4 / 12.9
   * - res_high_cap_low_cold
     - 58.0 / 58.1 / 57.5
     - 107.4 / 107.2 / 101.8 kHz
     - 12.8 / 12.6 / 12.2

.. list-table:: Closed-loop bandwidth and peaking, worst of the three levels
   :header-rows: 1

   * - Corner
     - bw_hz
     - peaking_db
   * - tt
     - 136 kHz
     - 0.21 dB
   * - ss_cold
     - 138 kHz
     - 0.32 dB
   * - ff_hot
     - 125 kHz
     - 0.05 dB
   * - res_high_cap_low_cold
     - 212 kHz
     - 0.99 dB

The worst corner of the specification is ff_hot at 9.0 V (63.3°), and the
crossing holds 57.5°. The margin is lowest at 9.0 V at every corner, where
MP2 is in triode, by 0.3° to 0.7° against the other two levels. Without the
bypass CB (commit 428a3a0) the phase margins were within 0.1° of these, the
crossovers within 0.2 kHz and the gain margins within 0.3 dB, and the
crossing held 57.4°. The bandwidth is twelve times the 10 kHz limit
at its lowest. Below the range the margin changes: at ss_cold it is
71.7° at VOUT = 0.1 V and 50.3° at 0.05 V with a 22 kHz crossover, where the
output cascodes leave saturation (``signoff sim signoff/hvamp.toml loop
--schematic --corner ss_cold --at vout=0.2,0.1,0.05`` at commit 428a3a0).
This matches the few cycles of ringing with which the dc bench's output
leaves its floor below VIN = 2.5 mV.

The study ``studies/hvamp_cc/run.py`` (run by ``make study``) repeats the
loop bench through ``signoff sim`` on copies of the schematic with other
capacitors and writes ``studies/hvamp_cc/results.txt`` beside the model's
figures (commit 128d7d9, before the bypass CB):

.. list-table:: Loop bench against CC per capacitor, worst over the three levels
   :header-rows: 1

   * - CC
     - worst of tt, ss_cold, ff_hot
     - crossing
   * - 2.2 pF
     - 62.1° (ff_hot, 9.0 V)
     - 56.1°
   * - 2.3 pF
     - 63.2° (ff_hot, 9.0 V)
     - 57.4°
   * - 2.4 pF
     - 64.3° (ff_hot, 9.0 V)
     - 58.7°
   * - 2.5 pF
     - 65.3° (ff_hot, 9.0 V)
     - 59.9°
   * - 1.15 pF (one plate each)
     - 39.6° (ff_hot, 9.0 V)
     - 30.9°

For 2.2 pF to 2.5 pF the model's phase margin lies between 0.1° below and
2.6° above the bench's in every run, and within 0.5° at 9.0 V, and its
crossover within −3 % and +5 %. It reads highest at ff_hot at 0.5 V and
4.75 V. With the halved capacitors it reads up to 3.6° high.

Miller fault
~~~~~~~~~~~~

The planted fault ``miller_half`` (``tests/faults/hvamp_miller_half.patch``)
keeps one plate of each Miller capacitor, which halves CC to 1.15 pF. It
fails the pm row at every corner and level, worst at the crossing at 9.0 V
with 31.4° and best at ss_cold at 0.5 V with 45.3°, and 39.8° at ff_hot at
9.0 V (``signoff run signoff/hvamp.toml`` at commit a08a9e8).

Model against the bench
~~~~~~~~~~~~~~~~~~~~~~~

``make loop-hand`` runs ``python -m blocks.hvamp.checks.loop_hand`` on the loop
bench's run at tt and VOUT = 4.75 V and fails when the phase margins differ
by more than 5° or the crossovers by more than 20 %. A crossover off by a
factor of two, or a pole moved from half the crossover to twice it (37°),
falls outside both.

.. list-table:: Model (commit 128d7d9) against the loop bench (commit 428a3a0), tt, VOUT = 4.75 V
   :header-rows: 1

   * - Figure
     - Model
     - Loop bench
     - Tolerance
   * - phase margin
     - 66.2°
     - 64.8°
     - 5°
   * - crossover
     - 69.9 kHz
     - 71.1 kHz
     - 20 %

Supply rejection
----------------

The ripple bench ``blocks/hvamp/benches/hvamp_psrr.sp`` joins FB and INN, loads VOUT with
10 pF, and reaches the operating point at VOUT = 0.5 V, 4.75 V and 9.0 V from
a nodeset at that level. At each level it runs two ac sweeps from 10 Hz to
100 MHz, one with the ac source on VDDHV and one on VDD.
``python3 -m blocks.hvamp.figures.psrr`` fails the run when an operating
point lies off its level or outside the rails, as the loop bench does, and
prints the rejection −20 log10 \|VOUT / supply\| at 1 kHz and 2 MHz,
interpolated in log frequency, for each level and as the worst of the three.
``signoff run signoff/hvamp.toml`` at commit a08a9e8 gives, on the
schematic:

.. list-table:: Rejection in dB at VOUT = 0.5 / 4.75 / 9.0 V
   :header-rows: 1

   * - Corner
     - VDDHV, 1 kHz (≥ 40)
     - VDDHV, 2 MHz (≥ 20, stretch)
     - VDD, 1 kHz (≥ 40, stretch)
   * - tt
     - 79.4 / 81.1 / 66.5
     - 50.0 / 53.9 / 25.2
     - 75.2 / 75.4 / 75.1
   * - ss_cold
     - 82.8 / 83.8 / 65.8
     - 51.5 / 54.9 / 24.5
     - 75.4 / 75.1 / 74.4
   * - ff_hot
     - 71.0 / 75.6 / 64.8
     - 48.4 / 52.8 / 28.7
     - 72.8 / 74.3 / 74.2
   * - res_high_cap_low_cold
     - 82.7 / 83.8 / 67.0
     - 48.8 / 52.3 / 23.1
     - 76.3 / 76.2 / 75.8

Every VDDHV figure is worst at 9.0 V, where MP2 is in triode. The binding
row psrr_hv_1k holds with 64.8 dB at worst (ff_hot), the VDD row with
72.8 dB, and the 2 MHz row with 23.1 dB (res_high_cap_low_cold).

At 2 MHz the loop gain is below 0.05, so VOUT is the 10 pF load (8 kΩ)
charged by whatever VDDHV injects. The budget of the HARLO architecture
(hvamp, Budgets) takes MP2's drain capacitance against the load as the path. MP2's gate-drain overlap is 5.5 fF
(the kit's cgdo over 28 µm of width), which gives 65 dB at mid-range. The
path that sets the figure is MP1's current instead. The mirror gate PG1
follows VDDHV only through the diode MP1R, and the charge drawn from the
cascode gate PG2 passes through MP2R and MP1R, so PG1 lags VDDHV and
gm1 = 102 µS turns the lag into output current. At 9.0 V MP2's channel
joins P1 to VOUT, and its whole gate (0.19 pF) then lies between PG2 and an
output that does not follow VDDHV. PG2 and PG1 lag far more, and without a
bypass the 2 MHz rejection fell to 17.7 dB to 21.6 dB. The divider with
MP2's whole gate would still give 35 dB, so it does not explain that figure
either.

The bypass CB (1 pF, VDDHV to PG2) supplies that charge, so PG2 and PG1
follow VDDHV. The study ``studies/hvamp_psrr_2meg/run.py`` (``make study``)
runs the psrr, loop and startup benches through ``signoff sim`` with the
bypass taken out and with other values, and writes
``studies/hvamp_psrr_2meg/results.txt`` (commit a08a9e8):

.. list-table:: VDDHV rejection at 2 MHz and VOUT = 9.0 V against the bypass
   :header-rows: 1

   * - Bypass
     - tt
     - ss_cold
     - ff_hot
     - res_high_cap_low_cold
     - phase margin at 9.0 V, worst
   * - none
     - 18.4 dB
     - 17.7 dB
     - 21.6 dB
     - 17.8 dB
     - 57.4°
   * - 0.5 pF to PG2
     - 22.3 dB
     - 21.7 dB
     - 25.7 dB
     - 20.7 dB
     - 57.5°
   * - 1 pF to PG2 (CB)
     - 25.2 dB
     - 24.5 dB
     - 28.7 dB
     - 23.1 dB
     - 57.5°
   * - 2 pF to PG2
     - 28.3 dB
     - 27.6 dB
     - 32.0 dB
     - 26.3 dB
     - 57.6°
   * - 1 pF to PG1
     - 21.0 dB
     - 20.3 dB
     - 24.5 dB
     - 19.5 dB
     - 57.5°

Without a bypass the row missed by up to 2.3 dB (ss_cold). A bypass on PG2
works better than one on PG1, because it supplies the charge before it
reaches the reference diodes. 1 pF holds the row with 3.1 dB of margin at
every corner, where 0.5 pF leaves 0.7 dB at the crossing. The bypass leaves the 1 kHz
figures, the phase margin (within 0.1°) and the start-up error unchanged.

``make psrr-hand`` runs ``python -m blocks.hvamp.checks.psrr_hand`` on the psrr
bench's run at tt. It computes VOUT / VDDHV = gm1 (VDDHV − PG1) / (jω · 10 pF)
with gm1 from the sizing model and the lag of PG1 from the bench, prints the
divider of MP2 beside it, and fails when the first differs from the bench by
more than 3 dB at 4.75 V or 9.0 V. A factor of two in gm1 or in the load is
6 dB.

.. list-table:: 2 MHz rejection at tt (``make psrr-hand`` at commit 1e709a1 on the run of commit a08a9e8)
   :header-rows: 1

   * - VOUT
     - PG1 lag
     - gm1 (VDDHV − PG1) into 10 pF
     - psrr bench
     - MP2 divider alone
   * - 4.75 V
     - 0.30 %
     - 52.2 dB
     - 53.9 dB
     - 65.1 dB (5.5 fF)
   * - 9.0 V
     - 6.5 %
     - 25.6 dB
     - 25.2 dB
     - 34.6 dB (189 fF)

Step response
-------------

The step bench ``blocks/hvamp/benches/hvamp_step.sp`` drives VIN with 10 ns edges: from
VOUT = 0.5 V a step to 9.0 V and back, each held 100 µs, then a one-code step
of 2.6 mV (28.6 mV at VOUT) at 0.5 V, 4.75 V and 9.0 V, each held 50 µs.
``python3 -m blocks.hvamp.figures.step`` finds the edges in v(vin) and fails
the run when one is missing, when VOUT does not move by 11 times the VIN
step within 20 %, when a step has not settled before the next edge, or when a
node leaves the rails by more than 0.5 V. The Miller capacitors couple the
string a few hundred millivolts below ground on the large steps (FB reaches
−0.145 V at tt on the rising step), and a false solution lies volts away.
The figures are the 10 % to 90 % rise time of the one-code step
(rise_small_us, the slowest level), the slew rate between 20 % and 80 % of
the large step in each direction, the time for the large step to stay within
one DAC step (28.6 mV) of its final value (settle_us), and the overshoot of
the one-code step (overshoot_pct, the largest level). No row of the
specification reads them. The cross-check runs the deck at every corner and
prints them (``signoff run signoff/hvamp.toml`` at commit a08a9e8):

.. list-table:: Step figures on the schematic
   :header-rows: 1

   * - Corner
     - one-code rise, 0.5 / 4.75 / 9.0 V
     - overshoot, 0.5 / 4.75 / 9.0 V
     - slew up / down
     - settle up / down
     - large-step overshoot up / down
   * - tt
     - 2.42 / 2.43 / 2.47 µs
     - 5.1 / 4.8 / 6.3 %
     - 0.57 / 0.56 V/µs
     - 25.6 / 22.0 µs
     - 0.0 / 4.3 %
   * - ss_cold
     - 2.35 / 2.37 / 2.39 µs
     - 5.5 / 5.2 / 6.8 %
     - 0.52 / 0.50 V/µs
     - 22.3 / 27.7 µs
     - 0.5 / 4.3 %
   * - ff_hot
     - 2.67 / 2.65 / 2.72 µs
     - 4.6 / 4.0 / 4.9 %
     - 0.57 / 0.62 V/µs
     - 27.1 / 19.8 µs
     - 3.7 / 4.0 %
   * - res_high_cap_low_cold
     - 1.51 / 1.52 / 1.55 µs
     - 13.9 / 13.6 / 15.6 %
     - 0.71 / 0.77 V/µs
     - 29.5 / 16.7 µs
     - 7.5 / 5.6 %

The large step is slew-limited at 0.50 V/µs to 0.77 V/µs, near the
0.65 V/µs that the first stage's 0.5 µA tail gives into the series Miller
capacitance of 0.77 pF at tt, and settles within 30 µs at every corner. The one-code step is linear. The crossing, with the
least phase margin, rises fastest and overshoots most.

.. figure:: hvamp_step.png

   The large step at the four corners (``make plots`` after ``signoff run``
   at commit a08a9e8).

Start-up and supply sequencing
------------------------------

The start-up bench ``blocks/hvamp/benches/hvamp_startup.sp`` first solves the operating
point with every source at its final value, which gives the output that the
ramp must reach. Its transient then starts with every supply at 0 V: VDD,
VIN (mid code) and IBIAS rise in 10 µs, VDDHV ramps from 0 V to 10 V between
20 µs and 120 µs, and from 1.2 ms VDD, VIN and IBIAS fall to 0 V in 10 µs
while VDDHV holds. ``python3 -m blocks.hvamp.figures.startup`` reads the
events from the waveforms and prints settle_err_mv, the distance of VOUT 1 ms
after the ramp from the operating point, and, for the collapse, the lowest
and highest VOUT and the largest excursion from the value before it. It fails
the run when a node leaves 0 V to the higher supply by more than 0.5 V.
``signoff run signoff/hvamp.toml`` at commit a08a9e8 gives:

.. list-table:: Start-up and VDD collapse on the schematic
   :header-rows: 1

   * - Corner
     - settle_err_mv (≤ 29)
     - highest VOUT during the ramp
     - VOUT after the collapse, highest / lowest
     - largest excursion
   * - tt
     - below 10⁻⁶ mV
     - 5.17 V
     - 4.75 / 0.13 V
     - 4.62 V
   * - ss_cold
     - below 10⁻⁶ mV
     - 5.20 V
     - 4.75 / 0.18 V
     - 4.58 V
   * - ff_hot
     - below 10⁻⁶ mV
     - 5.15 V
     - 4.75 / 0.11 V
     - 4.64 V
   * - res_high_cap_low_cold
     - below 10⁻⁶ mV
     - 5.13 V
     - 4.75 / 0.15 V
     - 4.60 V

VOUT stays at 0 V until VDDHV reaches about 2.5 V to 3 V and the floating
mirror turns on. It then follows VDDHV, with X and with it MN16 held off,
passes its target by about 0.4 V while the first stage brings X back up, and
settles before the ramp ends,
so the error 1 ms later is at the level of the solver. When VDD falls,
IBIAS and VCASC collapse, the reference current stops, PG1 rises towards
VDDHV and MP1 turns off. VOUT then discharges through the string towards
0.1 V and never rises above its value before the collapse. The SOA check
(Safe operating area, below) holds every device to its limits through both.

.. figure:: hvamp_startup.png

   The VDDHV ramp and the VDD collapse at the four corners (``make plots``
   after ``signoff run`` at commit a08a9e8).

Safe operating area
-------------------

The command bench soa of ``signoff/hvamp.toml`` runs the library's SOA check
(HARLO reference manual, Safe-operating-area check) on the netlist that
signoff gives it, at every corner. Its stimuli are the dc bench's VIN ramp
at VDDHV = 10.0 V and again at 10.5 V, the highest rail that any device may
hold, the step bench (0.5 V to 9.0 V and back, and the one-code steps) and
the start-up bench (the VDDHV ramp after VDD, then VDD collapsing while VDDHV
holds). The run at 10.5 V is there because MNC2's gate follows VDDHV through
VMID, so its Vgs near VOUT = 0 V grows with the rail. Every one of the 113
devices is held at every point, about 12 000 to 15 000 points per corner.
``signoff run signoff/hvamp.toml`` in ``make test`` at commit 9c0cb80
gives:

.. list-table:: Safe-operating-area margins on the schematic (row soa, ≥ 0 V)
   :header-rows: 1

   * - Corner
     - soa_margin_v
     - nfet / pfet / MIM / resistor margin
     - body_ratio_max
   * - tt
     - 0.255 V
     - 0.255 / 1.18 / 1.40 / 1.50 V
     - 0.86
   * - ss_cold
     - 0.249 V
     - 0.249 / 1.32 / 1.40 / 1.50 V
     - 0.81
   * - ff_hot
     - 0.275 V
     - 0.275 / 1.02 / 1.40 / 1.50 V
     - 0.92
   * - res_high_cap_low_cold
     - 0.250 V
     - 0.250 / 1.29 / 1.40 / 1.50 V
     - 0.81

The worst device at every corner is MNC2, whose Vgs reaches 5.23 V to 5.25 V
(and its gate stands as far above its drain) in the ramp at VDDHV = 10.5 V,
where VIN reaches 0 V and VOUT sits on its floor. VMID is then 5.25 V and
MNC2's source follows VOUT to about 0 V. At VDDHV = 10.0 V the same point
gives 4.99 V at tt, the 4.97 V of the schematic trial (design review, case
12). Within the DAC range (VOUT of 0.5 V and more) MNC2's Vgs is at most
4.76 V at 10.5 V and 4.50 V at 10.0 V (tt), because its source then stands
at VOUT or above. The next limits are MNC2's
reverse body bias (4.4 V to 4.7 V, source N2 during the large step up), the
same of the reference cascode MNC2R, and MP2's |Vds| (9.2 V to 9.5 V at the
output floor with VDDHV = 10.5 V). The Miller capacitor CC2 holds 3.6 V at
most (VIN = 0.9 V, VOUT near 9.9 V), and the top unit of the VMID divider
holds 10.5 V from its body to the substrate against the model's 12 V.

body_ratio_max is MP2's, 0.81 to 0.92 of its channel current at the output
floor with VDDHV = 10.5 V, where it holds about 9.3 V. Its n-well is on its
own source, so this current returns to P1 inside the output branch and adds
no VDDHV current. The ratio is read from the model's own currents
(impact ionisation and gate-induced leakage), not from terminal currents,
so the charging currents of the transients do not enter it.

The planted fault ``tests/faults/hvamp_cascode_gate_vddhv.patch`` ties MNC2's
gate to VDDHV. It fails the soa row at every corner with soa_margin_v of
−4.97 V to −4.99 V (MNC2's Vgs and gate above drain at 10.5 V, and its reverse
body bias at 8.2 V), three limits crossed in each run.

``make soa-hand`` compares the drops across MNC2 and MP2 from the sizing
code's operating point with the SOA check's dc run at tt, where VOUT rises
through 0.5 V and 9.0 V, and the body ratio of the one of the two that holds
the high voltage, from the sizing code's fit at its hand drop, with the
model currents that the SOA check reads. The figures are those of
``make soa-hand`` at commit 3be30a5 on the record of the run above:

.. list-table:: Output stack, sizing code against the SOA record (tt, VDDHV = 10 V)
   :header-rows: 1

   * - Device
     - VOUT
     - Sizing code
     - SOA record
     - Tolerance
   * - MP2
     - 0.5 V
     - 8.40 V
     - 8.36 V
     - 5 %
   * - MNC2
     - 9.0 V
     - 5.63 V
     - 5.61 V
     - 5 %
   * - MNC2
     - 0.5 V
     - 0.61 mV
     - 0.63 mV
     - factor 1.6
   * - MP2
     - 9.0 V
     - 51 mV
     - 75 mV
     - factor 1.6
   * - MP2 body ratio
     - 0.5 V
     - 0.477
     - 0.474
     - 15 %
   * - MNC2 body ratio
     - 9.0 V
     - 0.214
     - 0.210
     - 15 %

A device that holds the high voltage follows its gate and the level, so the
two agree to within 1 %. A device in triode drops tens of millivolts or less,
which the sizing code's EKV triode formula gives less closely (MP2 at 9.0 V
reads 47 % above the formula). The body ratios agree within 2 %, so the
fit of the sizing code and the model currents that body_ratio_max reads
describe the same current. Every tolerance catches a factor of two.

Cross-checks
------------

``blocks/hvamp/checks/crosscheck.py`` is the command bench crosscheck of
``signoff/hvamp.toml``. At every corner it runs the ac, step and psrr decks
and the ripple transient ``blocks/hvamp/benches/hvamp_ripple.sp`` on the netlist that
signoff gives it, reads them with the benches' own post-script code, and
compares two pairs. The closed-loop bandwidth of the ac bench is compared
with 0.35 divided by the one-code rise time at the same level, within 20 %
(row crosscheck_bw). The 1 kHz VDDHV rejection at 9.0 V is compared with a
transient of 100 mV of 1 kHz sine on VDDHV, within 2 dB (row
crosscheck_psrr). ``harlo/figures/tone.py`` reads each tone by a
least-squares fit of the tone and its first four harmonics over the last
three whole periods, which equals the Fourier transform's bins on a uniform
record, and fails when the tone stands less than 20 dB above the rest. The
transient runs with reltol 10⁻⁷, because VOUT's tone is about 47 µV on
9 V. The command exits 1 when a pair disagrees.

.. list-table:: Cross-check pairs (``signoff run signoff/hvamp.toml`` at commit a08a9e8)
   :header-rows: 1

   * - Corner
     - ac bandwidth, 0.5 / 4.75 / 9.0 V
     - 0.35 / rise time
     - largest difference
     - 1 kHz rejection, ac / transient
   * - tt
     - 138.3 / 138.6 / 135.5 kHz
     - 144.5 / 144.3 / 142.0 kHz
     - 4.8 %
     - 66.51 / 66.54 dB
   * - ss_cold
     - 141.2 / 140.6 / 138.1 kHz
     - 148.9 / 148.0 / 146.5 kHz
     - 6.1 %
     - 65.79 / 65.80 dB
   * - ff_hot
     - 126.7 / 128.7 / 124.7 kHz
     - 131.2 / 132.3 / 128.6 kHz
     - 3.6 %
     - 64.85 / 64.88 dB
   * - res_high_cap_low_cold
     - 218.4 / 218.3 / 212.3 kHz
     - 231.5 / 230.8 / 226.5 kHz
     - 6.7 %
     - 66.99 / 67.00 dB

The rise time gives a bandwidth 2.8 % to 6.7 % above the ac bench's, as a
response with 4 % to 16 % overshoot does. The closed-loop bandwidth is about
twice the loop's crossover at every corner (136 kHz against 67 kHz at tt and
9.0 V), and the step confirms it.
