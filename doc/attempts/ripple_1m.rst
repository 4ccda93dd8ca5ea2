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

Near 1 MHz the amplifier's loop gain is about one, so it no longer corrects what the
supply does to the nodes and to its own output stage. The output pfet has its source
on VDD, and its gate D2 follows VDD only as far as the mirror carries the supply
replica's current to it. The mirror's pole lies near 0.45 MHz with 80/18 stacks, and
by hand about twice as high with the 56/12.6 stacks kept. In scratch copies of the psrr run of the
kept design at fast_hot (its netlist from ``signoff run signoff/godquar.toml``,
core extracted), feeding the amplifier, the load or the replica alone from a
quiet supply raised the 1 MHz attenuation only from 8.0 dB to 9.0, 11.2 and 11.3 dB
(lo), so the ripple arrives through every block, and no single change to one block
can add 7 dB. Within the load the whole share comes from the sources with their
diode and degeneration (11.1 dB with those alone quiet), and 10 pF from VQ to VSS,
which filters the input common mode that VQ sets, gave 10.4 dB in the same way.
These scratch runs were not carried into the design.

The same kind of scratch run at tt shows where the ripple turns into output. At 1 MHz the
common mode of A and B follows VDD by 1.16 V/V, while their difference moves by only
0.8 mV/V, and OUT − VCM moves by 0.38 V/V. The taps' common mode reaches OUT through
the amplifier's finite common-mode rejection at that frequency, and the CMFB loop,
which crosses over near 0.5 MHz, cannot hold it. A 10 pF capacitor from IBL to VSS
cut the common mode to 0.18 V/V and OUT to 0.053 V/V at tt, and read 13.5 to 25 dB at
1 MHz over the nine corners, but it works by cancelling one coupling against
another. With 8 or 12 pF, or with the VQ capacitor above as well (9.6 dB at
slow_cold_high_vdd), the worst corner moved and fell below 15 dB, so it was not
adopted. A fix that holds needs the taps' common mode held near 1 MHz, or an
amplifier that rejects it there.

2. Attempts
-----------

Each attempt was simulated with ``signoff sim signoff/godquar.toml stability psrr
--corner tt,slow_cold,fast_hot --at cload=0.3p,2p,5p`` and the bandwidth with
``signoff sim signoff/godquar.toml bandwidth --corner slow_cold`` (core extracted,
other blocks on their schematics). The table below gives the worst figures over the
three corners, the ripple rows at 2 pF. Attempts 1 to 5 have the class-A output
stage and the 80/18 mirror, attempts 6 to 8 the class-AB stage of the design notes
(note 26).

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
   * - 5. 50 kΩ isolation resistor, 245 kΩ nulling resistor
     - 7.07
     - 6.56
     - 11.63
     - 463
   * - 6. Class AB, 56/12.6 mirror, 170 kΩ, 50 kΩ isolation resistor (kept)
     - 8.02
     - 7.93
     - 11.58
     - 502
   * - 7. As 6, with a 75 kΩ isolation resistor
     - 9.30
     - 9.20
     - 11.98
     - 448
   * - 8. As 6, with a 100 kΩ isolation resistor
     - 10.62
     - 10.51
     - 12.15
     - 400

Attempts 3, 4 and 8 each have a record of their own (Godquar supply ripple at 1 MHz,
attempts 3, 4 and 8), which the rows name as their attempts. Attempt 4 is the only
one to meet the rows, because the smaller mirror moves its
pole up by about four times and the replica then cancels the Miller current to
higher frequencies. It loses the gain margin at 0.3 pF and the bandwidth row, and a
quarter of the mirror area would double the mirror's share of the offset, which
offset_120 cannot take (σ 2.14 mV already with half the area). Attempts 7 and 8
filter more of the drive node's ripple with the ADC load, but take the bandwidth to
its limit and still miss by 4.4 dB. The kept design reads 8.0 and 7.9 dB at
fast_hot and 6.6 dB at fs, 1.98 V, 70 C among the crossings (``signoff run
signoff/godquar.toml`` and ``signoff run signoff/godquar_crossings.toml``).

3. Supply filter
----------------

With the kept design the attenuation at 1 MHz is at least 6.6 dB. A supply filter
that adds 10 dB at 1 MHz, for example a first-order RC with its corner below
300 kHz, brings the channel past the 15 dB of the rows. Its series resistance must
drop under 10 mV at the 47.5 uA of the channel, so it needs R ≤ 200 Ω and
C ≥ 2.7 nF.

The capacitor is about 1.35 mm² of MIM, nine times the channel, so it belongs to the
chip's supply, its regulator or a capacitor at the supply pin, and not to the
channel. The supply must add at least 9 dB of rejection at 1 MHz.

4. After the load change
------------------------

The load of design note 36 holds the taps' common mode with a 20 pF capacitor on
the centre tap, which also returns part of the supply's common-mode current near
1 MHz. The hi range, whose taps sit halfway to the centre tap, now reads 15.1 dB at
fast_hot and 18.1 to 21.9 dB at the other locked corners, so ripple_1m_hi is met
there. The lo range reads 7.9 dB at fast_hot, and among the crossings lo reads
6.6 dB and hi 10.3 dB at sf, 1.62 V, 0 C (``signoff run signoff/godquar.toml`` and
``signoff run signoff/godquar_crossings.toml``, core extracted). The missed rows stay
in signoff/pending and carry out_of_reach with attempts 3, 4 and 8 above.

5. After the CMFB sense change
------------------------------

With the CMFB sense devices and trims of design note 47 the lo range reads 9.9 dB at
fast_hot, and among the crossings lo reads 8.9 dB and hi 10.8 dB at sf, 1.62 V, 0 C
(``make datasheet``, core extracted). The hi range still meets 15 dB at the locked
corners.
