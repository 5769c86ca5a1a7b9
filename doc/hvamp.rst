hvamp
=====

hvamp is a non-inverting amplifier with a resistor-set gain of 11. It lifts
the output of the resistor-string DAC to 0.5 V to 9.0 V from the 10 V charge
pump rail and drives the quadrature-compensation electrodes of the gyroscope.
One DAC step of 2.6 mV gives 28.6 mV at the output. Neither the schematic nor
the layout exists yet; every row of its specification is open in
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

Resistors and MIM capacitors vary independently, so the phase margin is
lowest with high resistance, low capacitance and high bias current, where
the crossover moves closest to the inverting-input pole. The loop bench runs
at the three corners of the specification and, besides them, with high res
and low cap at −40 °C and IBIAS at +20 %. The Miller capacitors are chosen
so that this case also holds 55°.
