hvamp
=====

hvamp is a non-inverting amplifier with a resistor-set gain of 11. It lifts
the output of the resistor-string DAC to 0.5 V to 9.0 V from the 10 V charge
pump rail and drives the quadrature-compensation electrodes of the gyroscope.
One DAC step of 2.6 mV gives 28.6 mV at the output. The schematic
(release 0.2) meets every dc row, the phase margin and the bandwidth of the
specification at the three corners and at a fourth corner of high res and
low cap at −40 °C, and the dc rows in 30 mismatch samples. The layout is
release 0.3, and the ripple, step, start-up and SOA rows wait for their
benches. The open items are listed in ``signoff/pending``.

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
``python -m harlo.sizing.hvamp --netlist blocks/hvamp/hvamp.spice`` from the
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
when MN16 is off.

The feedback string is eleven res_xhigh_po units of 1.41 µm by 406 µm in
seven segments, each unit in its own n-well on its lower end: R4 from VSS to
FB and R3_1 to R3_10 from FB to VOUT. The Miller capacitors CC1 (VOUT to M2),
CC2 (M2 to M1) and CC3 (M1 to X) are 2.3 pF each, two 23.83 µm plates, with
the taps M1 and M2 at 4/11 and 8/11 of VOUT and each bottom plate on the lower
impedance node. The value comes from the phase-margin sweep of the section
Loop stability.

.. list-table:: Devices (``python -m harlo.sizing.hvamp``): W is the finger width, m the finger count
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

The dc bench ``benches/hvamp_dc.sp`` loads VOUT with 10 pF, joins FB and INN
with a 0 V source, and feeds VDD, VDDHV and IBIAS from the corner. It starts
from a guided operating point at VIN = 0.4316 V, lets VIN fall to 0 V, rise
to 0.9 V in 18 ms and fall back to 0 V in 18 ms, and writes every node to
``dc.raw``. ``python -m harlo.figures.hvamp_dc`` reads each ramp at the DAC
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
range and outside the figures; the loop bench will have to look at it.

The figures are gain_min and gain_max (incremental gain over windows of 16
DAC codes with both ends inside VOUT = 0.5 V to 9.0 V), vout_min and vout_max
(the ends of the run of windows around 4.75 V whose gain lies within 10.89
to 11.11), iddhv_max_ua, offset_out_mv (VOUT at VIN = 4.75/11 V minus 4.75 V),
vout_top (VOUT at VIN = 0.830 V), iref_dev_pct (the largest change of the
floating mirror's reference current, read from MP1R's drain current, against
its value at mid-range), iref_ua and hyst_mv.

.. list-table:: DC figures on the schematic (``signoff run signoff/hvamp.toml`` at commit f2653f4)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - 30 samples at tt
   * - gain_min (V/V)
     - ≥ 10.89
     - 10.9945
     - 10.9948
     - 10.9931
     - 10.954 to 11.024
   * - gain_max (V/V)
     - ≤ 11.11
     - 10.9994
     - 10.9996
     - 10.9990
     - 10.959 to 11.029
   * - vout_min (V)
     - ≤ 0.5
     - 0.032
     - 0.030
     - 0.089
     - 0.018 to 0.062
   * - vout_max (V)
     - ≥ 9.0
     - 9.894
     - 9.895
     - 9.893
     - 9.847 to 9.926
   * - vout_top (V)
     - ≥ 9.0
     - 9.129
     - 9.129
     - 9.129
     - 9.085 to 9.160
   * - iddhv_max_ua (µA)
     - ≤ 15
     - 8.63
     - 8.45
     - 8.92
     - 7.56 to 9.36
   * - iddhv_max_ua, IBIAS 1.2 µA (µA)
     - ≤ 15
     - 10.26
     - 10.06
     - 10.57
     -
   * - iref_dev_pct (%)
     - ≤ 2
     - 0.002
     - 0.017
     - 0.001
     - 0.001 to 0.011
   * - offset_out_mv (mV)
     - 3σ ≤ 29 (stretch)
     - −0.09
     - 0.03
     - −0.18
     - mean −2.35, σ 12.48

vout_max is the end of the sweep at VIN = 0.8996 V in every run: the gain
holds up to 9.89 V, because near the top the output branch has to source only
the string's 1.5 µA. The whole hvamp run of ``signoff run`` took 78 s on 8
cores and 6.6 core-minutes.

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
12.48 mV and mean ± 3σ of −39.8 mV to 35.1 mV, so the stretch row offset
misses on the schematic. The row gates nothing and stays printed on every
run; a smaller σ needs longer or wider string units.

Hand calculation against the bench
----------------------------------

``make hvamp-hand`` runs ``python -m harlo.checks.hvamp_hand`` on the run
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

The loop bench (``benches/hvamp_loop.sp``) breaks the loop between FB and
INN with a Tian probe, a 0 V source from FB to INN and a current source into
FB. One ac run drives the voltage source and a second the current source.
With Tv = −v(FB)/v(INN) of the first run and Ti = −1/i(vprobe) − 1 of the
second, the loop gain is T = (Tv · Ti − 1)/(Tv + Ti + 2), which holds the
string's loading of the input and the input's loading of the string. The
bench runs at VOUT = 0.5 V, 4.75 V and 9.0 V (the ``at`` of the pm row) with
VIN = VOUT/11, from a nodeset at that level. Its post script
(``python3 -m harlo.figures.hvamp_loop``) fails the run when a node of the
operating point lies more than 0.1 V outside 0 V to VDDHV or VOUT more than
0.1 V from its level, and prints pm_deg, ugf_hz and the gain margin gm_db.
Where |T| crosses 1 more than once, the crossing with the least phase margin
is reported. The closed-loop bench (``benches/hvamp_ac.sp``) drives VIN with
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

``harlo/sizing/loop.py`` is the tapped network as a nodal admittance model:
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

The sweep (``python -m harlo.sizing.loop``, commit 128d7d9) gives the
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

``signoff run signoff/hvamp.toml`` at commit 428a3a0 gives, on the
schematic:

.. list-table:: Phase margin, crossover and gain margin at VOUT = 0.5 / 4.75 / 9.0 V
   :header-rows: 1

   * - Corner
     - pm_deg
     - ugf_hz
     - gm_db
   * - tt
     - 64.8 / 64.8 / 64.0
     - 71.1 / 71.1 / 67.2 kHz
     - 14.4 / 14.1 / 13.3
   * - ss_cold
     - 66.1 / 66.1 / 65.3
     - 73.8 / 73.4 / 69.5 kHz
     - 15.3 / 15.1 / 14.2
   * - ff_hot
     - 63.5 / 63.7 / 63.2
     - 64.9 / 65.9 / 62.2 kHz
     - 13.8 / 13.3 / 12.8
   * - res_high_cap_low_cold
     - 58.0 / 58.1 / 57.4
     - 107.4 / 107.2 / 102.0 kHz
     - 12.8 / 12.6 / 11.9

.. list-table:: Closed-loop bandwidth and peaking, worst of the three levels
   :header-rows: 1

   * - Corner
     - bw_hz
     - peaking_db
   * - tt
     - 136 kHz
     - 0.21 dB
   * - ss_cold
     - 139 kHz
     - 0.32 dB
   * - ff_hot
     - 125 kHz
     - 0.05 dB
   * - res_high_cap_low_cold
     - 213 kHz
     - 0.99 dB

The worst corner of the specification is ff_hot at 9.0 V (63.2°), and the
crossing holds 57.4°. The margin is lowest at 9.0 V at every corner, where
MP2 is in triode, by 0.3° to 0.8° against the other two levels. The bandwidth is twelve times the 10 kHz
limit at its lowest. Below the range the margin changes: at ss_cold it is
71.7° at VOUT = 0.1 V and 50.3° at 0.05 V with a 22 kHz crossover, where the
output cascodes leave saturation (``signoff sim signoff/hvamp.toml loop
--schematic --corner ss_cold --at vout=0.2,0.1,0.05`` at commit 428a3a0).
This matches the few cycles of ringing with which the dc bench's output
leaves its floor below VIN = 2.5 mV.

The study ``studies/hvamp_cc/run.py`` (run by ``make study``) repeats the
loop bench through ``signoff sim`` on copies of the schematic with other
capacitors and writes ``studies/hvamp_cc/results.txt`` beside the model's
figures (commit 128d7d9):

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
with 30.9° and best at ss_cold at 0.5 V with 45.2° (``signoff run
signoff/hvamp.toml`` at commit 428a3a0).

Model against the bench
~~~~~~~~~~~~~~~~~~~~~~~

``make loop-hand`` runs ``python -m harlo.checks.loop_hand`` on the loop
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
