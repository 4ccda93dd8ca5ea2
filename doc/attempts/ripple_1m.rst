Godquar supply ripple at 1 MHz
==============================

The own rows ripple_1m_lo and ripple_1m_hi hold the attenuation from VDD to
OUT − VCM at 1 MHz to at least 15 dB, in each range, from the swept response of the
psrr testbench with 2 pF on OUT. The companion rows ripple_min_lo and ripple_min_hi
(at least 3 dB at every frequency to 10 MHz) are met. Both 1 MHz rows are listed in
signoff/pending, because no attempt below meets them without losing the bandwidth,
gain-margin or offset rows.

1. Cause
--------

The output pfet has its source on VDD. Its gate D2 follows VDD only as far as the
mirror carries the supply replica's current to it, and the 80/9 mirror stacks, with
about 10 pF on D1, have their pole near 0.45 MHz. Above that the Miller capacitor
ties D2 to OUT, the pfet acts as a diode from VDD, and only the loop gain (about 1
at 1 MHz) and the low-pass of the isolation resistor with the ADC load remain.

2. Attempts
-----------

Each attempt was simulated with ``signoff sim signoff/godquar.toml stability psrr
--corner tt,slow_cold,fast_hot -j 3 --at cload=0.3p,2p,5p``, and bandwidth with
``signoff sim signoff/godquar.toml bandwidth --corner slow_cold`` (core extracted,
other blocks on their schematics). The table below gives the worst figures over the
three corners, the ripple rows at 2 pF.

.. list-table::
   :header-rows: 1

   * - Amplifier
     - ripple_1m_lo (dB)
     - ripple_1m_hi (dB)
     - Least gain margin (dB)
     - Bandwidth at slow_cold (kHz)
   * - Before: 370 kΩ nulling resistor, no isolation resistor
     - 7.82
     - 6.96
     - 3.68
     - 471
   * - 1. Nulling resistor cut to 15 kΩ
     - −0.53
     - −0.48
     - 9.01
     - not run
   * - 2. Miller and replica capacitors doubled (15.5 by 15.5 um), 184 kΩ
     - 5.93
     - 4.51
     - 13.16
     - 372
   * - 3. 100 kΩ isolation resistor, 245 kΩ nulling resistor
     - 9.95
     - 9.45
     - 12.11
     - 397
   * - 4. As 3, with mirror stacks of 40/(2 × 4.5) um
     - 16.88
     - 16.29
     - 7.62
     - 356
   * - 5. 50 kΩ isolation resistor, 245 kΩ nulling resistor, sink boost (kept)
     - 7.07
     - 6.56
     - 11.63
     - 463

Attempt 4 is the only one to meet the rows, because the smaller mirror moves its
pole up by about four times and the replica then cancels the Miller current to
higher frequencies. It loses the gain margin at 0.3 pF and the bandwidth row, and a
quarter of the mirror area doubles the mirror's share of the offset. The kept design
reads 6.45 to 13.9 dB at the crossing corners (``signoff sim
signoff/godquar_crossings.toml psrr -j 4``).

3. Supply filter
----------------

With the kept design the attenuation at 1 MHz is at least 6.4 dB. A supply filter
that adds 10 dB at 1 MHz, for example a first-order RC with its corner below
300 kHz, brings the channel to the 15 dB of the rows. Its series resistance must
drop under 10 mV at the 47 uA of the channel, so it needs R ≤ 200 Ω and C ≥ 2.7 nF.
