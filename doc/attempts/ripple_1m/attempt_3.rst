Supply ripple at 1 MHz, attempt 3
=================================

Change: a 100 kΩ isolation resistor between the amplifier's drive node and OUT, and
a 245 kΩ nulling resistor, on the class-A output stage with the 80/18 mirror.

Result: ripple_1m_lo 9.95 dB and ripple_1m_hi 9.45 dB at the worst locked corner,
against 15 dB, with 12.1 dB of least gain margin and 397 kHz of bandwidth at
slow_cold.

Run: ``signoff sim signoff/godquar.toml stability psrr --corner
tt,slow_cold,fast_hot --at cload=0.3p,2p,5p`` and ``signoff sim
signoff/godquar.toml bandwidth --corner slow_cold``, core extracted, other blocks on
their schematics. The analysis and the other attempts are in Godquar supply ripple at
1 MHz, section 2.
