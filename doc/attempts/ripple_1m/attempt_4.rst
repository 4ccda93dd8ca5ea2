Supply ripple at 1 MHz, attempt 4
=================================

Change: as attempt 3, with the amplifier's mirror stacks cut to 40/(2 × 4.5) um,
which moves the mirror pole up about four times so that the supply replica cancels
the Miller current to higher frequencies.

Result: ripple_1m_lo 16.9 dB and ripple_1m_hi 16.3 dB, the only attempt to meet
15 dB, but 7.6 dB of gain margin at 0.3 pF against 10 dB and 356 kHz of bandwidth at
slow_cold against 400 kHz. A quarter of the mirror area would also double the
mirror's share of the offset, which offset_120 cannot take.

Run: ``signoff sim signoff/godquar.toml stability psrr --corner
tt,slow_cold,fast_hot --at cload=0.3p,2p,5p`` and ``signoff sim
signoff/godquar.toml bandwidth --corner slow_cold``, core extracted, other blocks on
their schematics. The analysis and the other attempts are in Godquar supply ripple at
1 MHz, section 2.
