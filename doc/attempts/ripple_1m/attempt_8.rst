Supply ripple at 1 MHz, attempt 8
=================================

Change: the class-AB output stage with the 56/12.6 mirror and a 170 kΩ nulling
resistor, as kept, with a 100 kΩ isolation resistor in place of 50 kΩ.

Result: ripple_1m_lo 10.6 dB and ripple_1m_hi 10.5 dB at the worst locked corner,
against 15 dB, with 12.2 dB of least gain margin and the bandwidth at its 400 kHz
limit at slow_cold.

Run: ``signoff sim signoff/godquar.toml stability psrr --corner
tt,slow_cold,fast_hot --at cload=0.3p,2p,5p`` and ``signoff sim
signoff/godquar.toml bandwidth --corner slow_cold``, core extracted, other blocks on
their schematics. The analysis and the other attempts are in Godquar supply ripple at
1 MHz, section 2.
