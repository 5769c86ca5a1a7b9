"""hvamp: the gain-of-11 amplifier from the DAC to the quadrature-compensation electrodes."""
