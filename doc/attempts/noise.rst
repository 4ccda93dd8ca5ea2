Godquar X-referred noise
========================

The stretch row asks for at most 150 nV/√Hz referred to X at 50 kHz, in the lo
range with Y at +200 mV DC, estimated from .noise at tt. The channel gives
396.9 nV/√Hz there (``signoff run signoff/godquar.toml``, bench noise, core
extracted). This record gives the analysis of where the noise comes from, the
current that 150 nV/√Hz would take, and three changes that were simulated within
the 50 uA supply row. The row is listed in signoff/pending as out of reach.

1. Noise budget of the present design
-------------------------------------

The noisebreak testbench groups the output noise by block. The figures below come
from ``signoff sim sim/godquar_sim.toml noisebreak --corner tt -j 2``, core
extracted. The same run with ``--schematic`` gives the same figures within
0.05 nV/√Hz. The parts in the last column come from a regrouping by device of the
raw file of the ``--schematic`` run.

.. list-table::
   :header-rows: 1

   * - Block
     - nV/√Hz at X
     - Largest parts
   * - core
     - 279.6
     - triode degeneration 218, squaring devices 175
   * - load
     - 244.5
     - source degeneration resistors 181, CMFB trims 119, source pfets 99, string 55
   * - amplifier
     - 136.8
     - mirror loads 74, tail sinks 94, degeneration resistors 52
   * - bias
     - 22.8
     -
   * - 10 kΩ testbench sources
     - 18.2
     -
   * - total
     - 396.9
     -

At Y = +200 mV, 1 mV at X moves about 5 nA between nodes A and B (G_x of about
5 uS), and the channel gain from X to OUT is 4.0 V/V. The core noise is therefore a
differential node current of about 1.40 pA/√Hz, the load noise 1.22 pA/√Hz and the
amplifier noise 274 nV/√Hz at the lo taps.

2. Analysis
-----------

2.1 Core
~~~~~~~~

In a pair whose two drains are summed, the channel noise of a squaring device
reaches the node divided by A, because the source node moves and both devices of
the pair answer it. The noise current of the triode reaches the node
multiplied by (A − 1)/A. With R_s = (A − 1)/(2·g_m), one pair gives
8kT·g_m·(γ + A − 1)/A², and the four pairs, two on each node, give a differential
noise current of 32kT·g_m·(γ + A − 1)/A². The signal is
G_x = K·(A² − 1)/A³·v_y with K = I_D/V_ov² and g_m = 2·I_D/V_ov, so the
X-referred density is

   v_n² = 64kT·(γ + A − 1)·A⁴·V_ov³ / (I_D·(A² − 1)²·v_y²).

The design has I_D = 2.5 uA, an effective stack g_m of 22.6 uS (V_ov = 2·I_D/g_m
= 0.22 V) and A_lo = 2.35, the ratio of the pair's common-mode transconductance with
its source node held (45.2 uS) to that with the triode in place (19.3 uS), both from
an operating point at x = y = 0. With γ = 2/3 and v_y = 0.2 V this gives about
290 nV/√Hz against 280 simulated. The agreement is partly fortuitous, because the
square law underestimates both G_x (3.6 against 5.0 uS) and the noise current
(1.05 against 1.40 pA/√Hz) of devices in moderate inversion. The triode share
(218 against 175 nV/√Hz) matches (A − 1)/γ for a γ near 0.9.

The expression gives three rules:

- With the device sizes fixed, more current makes the noise worse, because
  v_n² ∝ V_ov ∝ √I_D at fixed K. Current helps only when the widths grow with it.
- With V_ov and A held, v_n² ∝ 1/I_D. The widths, the current and the conductance
  of every triode scale together, and the string is scaled down to hold the gain.
- At fixed current v_n ∝ V_ov^1.5, but a pair holds the square law only while the
  gate difference stays well inside 2·V_ov. In hi the gate difference reaches
  0.2 V at full scale, and linearity_hi already reads 1.12 % of 2 % at slow_cold,
  so V_ov cannot fall by much.

The factor (γ + A − 1)·A⁴/(A² − 1)² stays within 5 % of its least power for A from
about 1.9 to 2.5 (γ from 0.67 to 0.9), so by the square law A alone is a weak
lever.

2.2 Load
~~~~~~~~

Each node is fed by a degenerated lvt source of about 9.2 uA and a trim of about
1 uA, and the two nodes are uncorrelated. A source with degeneration R gives
4kT·G_eff·ξ, with G_eff = 1/(R + 1/g_m) and ξ between γ and 1, so its noise
current is set by its current over the voltage it drops. Referred to X the load
gives v_n = √2·i_node/G_x, which scales as V_ov⁴/(I_D·V_drop). The drop is bounded
by headroom: a node reaches 1.13 V at hi full scale at ss, 1.62 V, 0 C, so a source
has at most about 0.45 V, part of which its pfet needs. Even with all of it in the
resistor the two sources alone would give about 170 nV/√Hz at X, more than the
whole row. The trims (g_m of 13 uS at 1 uA) and the string (4kT/R of 800 kΩ) add to
that.

2.3 Amplifier
~~~~~~~~~~~~~

The amplifier senses the taps, and the string is scaled with the core gain to hold
20 /V, so the tap swing for 1 V at X stays 2 V. Its 136.8 nV/√Hz at X therefore does
not change when the core and load are scaled, and only a quieter amplifier lowers it.

2.4 Cost of 150 nV/√Hz
~~~~~~~~~~~~~~~~~~~~~~

Scaling the core and the load by N at the same V_ov, A and drop divides their power
by N and adds 20·(N − 1) uA of supply. The figures below are computed from the
budget of section 1, with the amplifier and bias as they are, and with them silent.

.. list-table::
   :header-rows: 1

   * - N
     - Core current (uA)
     - Supply (uA)
     - Noise, amplifier as is (nV/√Hz)
     - Noise, amplifier and bias silent (nV/√Hz)
   * - 1
     - 20
     - 45.8
     - 397
     - 372
   * - 1.2
     - 24
     - 49.8
     - 367
     - 340
   * - 2
     - 40
     - 65.8
     - 298
     - 263
   * - 6.2
     - 124
     - 150
     - 204
     - 150
   * - 47
     - 940
     - 966
     - 150
     - 57

The row needs about 47 times the core current with the present amplifier, and more
than six times it even with an amplifier and bias that make no noise. The supply
row allows about 1.2 times. The stretch row is therefore out of reach at 50 uA.

3. Attempts
-----------

Each attempt is one commit, reverted afterwards. Every figure in this section
comes from the schematic of every block, core included (``--schematic``), because
attempts 1 and 3 change the core without redrawing it. The reference is the
present design run the same way, with the commands of section 3.4.

3.1 Current moved from the replica into the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VQ replica was cut from 15 to 7 units of 1/6 uA (2.5 to 1.2 uA), with its
squaring stack at 2 × 5.75/12.5 and its triode at 4 × 8/12.8, 0.4 of the core's
width. The core squaring halves went from 11.5 to 14.375 um and the triode halves
from 16 to 20 um, so each squaring device carries 2.96 uA (core 23.7 uA) at a
slightly lower overdrive (VQ 0.850 V against 0.864 V). The load sources went from
500 to 625 um with their resistors from 300 to 240 um, and the string segments from
438 to 350 um, which holds the gain. First cuts with 7.5 replica units drew
50.9 and 51.2 uA, so the half unit was dropped.

The noise fell to 353.8 nV/√Hz (core 247.3, load 211.1, amplifier 136.2) at
48.0 uA. This is close to the 367 nV/√Hz that the scaling of section 2.4 gives for
1.2, and the remaining 2 uA of the supply row would lower it by about 5 nV/√Hz
more.

3.2 Load sources with more degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The source resistors went from 300 to 450 um (17 to 26 kΩ, a drop of 0.24 V), with
the diode's resistor to match, and the diode was narrowed to 1/3.3 of a source, so
the trims idle near 0.8 uA instead of 1.0 uA. With the 2 × 15.7 um stacks kept, and
then with 500/(2 × 10) stacks, the sources lost current near the hi-range grid
corners at slow_cold and linearity_hi read 2.17 % (dcgrid, slow_cold). The stacks
were then made 700/(2 × 8) um, deep in weak inversion, with the diode at
212.1/(2 × 8) um.

The noise fell to 384.2 nV/√Hz (load 223.7 against 244.5, core and amplifier
unchanged) at 45.5 uA. The gain is small, because the resistor noise falls only as
the square root of the added drop, and the drop is bounded by the headroom of
section 2.2. The trim_floor row fell to 0.206 uA against 0.2 uA, so the trims cannot
be lowered further.

3.3 Higher A in lo with a lower triode gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VG diode segments went from 5/20 to 10/20, which lowers VG from 0.895 to
0.786 V at tt, and the triode halves of the core and of the replica from 16 to
24 um. A_lo moved from 2.35 to 2.75 (common-mode transconductance 45.4 against
16.5 uS) and the core gain in lo rose by 15 %, so the string segments went from
438 to 382 um. With the range step of the VG current unchanged (1/4), the hi gain
fell by 9 % and the range ratio would have been 2.50, because A_hi passed the gain
peak. The step was cut to 1/8 (three 10.5/2 units and one switched 4.5/2 unit),
which gives a range ratio of 1.96 on the noise testbench. Changing the triode
width alone, at the original VG, by 0.8 or 1.25 raised the noise to 412 or
403 nV/√Hz.

The noise fell to 363.5 nV/√Hz (core 258.8, load 214.3, amplifier 135.6) at the
same supply current. The square law predicts a few percent more noise at
A = 2.75 than at 2.35. The simulated core gain instead rose by 15 % while its noise
current rose by about 5 %, so the devices' moderate inversion and body effect move the
optimum above the square-law value.

The attempt fails two rows at slow_cold: linearity_hi reads 2.39 % against 2 %
(dcgrid) and cm_fs_shift_hi 48.6 mV against 20 mV (cmoffset), with cm_fs_shift_lo
at 19.7 mV. The smaller range step leaves A_hi closer to A_lo, which takes away part
of the linear range and of the common-mode tolerance that the lower VG gives the hi
range. A larger step takes A_hi past the gain peak and breaks the range ratio, so
the attempt was not carried further.

3.4 Rows run for each attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows below were run at tt, slow_cold and fast_hot, and the mismatch rows with
30 samples at tt, with these commands, where BENCH is supply, noise, dcgrid,
bandwidth, demod, stability, startup, cmoffset and rangestep, and DIR is a scratch
folder:

- ``signoff sim signoff/godquar.toml BENCH --corner tt,slow_cold,fast_hot -j 2 --schematic --out build/DIR/BENCH``
- ``signoff sim signoff/godquar.toml mismatch --corner tt -j 2 --samples 30 --seed 1 --schematic --out build/DIR/mismatch``
- ``signoff sim sim/godquar_sim.toml noisebreak --corner tt -j 2 --schematic --out build/DIR/noisebreak``

The worst figure of each row over the three corners is given in the table below.
Rows judged at tt alone (supply_current, function_tt, noise) are given at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Present
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - noise (nV/√Hz, tt)
     - at most 150
     - 396.9
     - 353.8
     - 384.2
     - 363.5
   * - supply_current (uA, tt)
     - at most 50
     - 45.81
     - 48.02
     - 45.49
     - 45.97
   * - range_ratio
     - 1.9 to 2.1
     - 1.972
     - 1.969
     - 1.973
     - 1.969
   * - linearity_lo (%)
     - at most 2
     - 0.301
     - 0.356
     - 0.335
     - 0.455
   * - linearity_hi (%)
     - at most 2
     - 1.12
     - 1.16
     - 1.59
     - 2.39 (missed)
   * - trim_range_cold (uA, 0 C)
     - at most 4
     - 1.04
     - 0.98
     - 0.83
     - 0.98
   * - bandwidth (kHz)
     - at least 400
     - 491.7
     - 527.0
     - 462.1
     - 539.4
   * - function_tt (mV, tt)
     - 180 to 220
     - 200.6
     - 201.4
     - 201.4
     - 202.3
   * - function (mV)
     - 130 to 270
     - 147.9 to 251.4
     - 148.7 to 252.2
     - 148.4 to 252.3
     - 148.3 to 254.6
   * - function_hi (mV)
     - 130 to 270
     - 149.1 to 254.6
     - 150.2 to 255.6
     - 149.6 to 254.6
     - 150.5 to 256.6
   * - node_headroom_hi (mV)
     - at least 550
     - 670.4
     - 656.4
     - 679.2
     - 684.1
   * - amp_phase_margin (deg)
     - at least 55
     - 61.2
     - 61.4
     - 61.6
     - 61.2
   * - cmfb_phase_margin (deg)
     - at least 45
     - 52.7
     - 53.5
     - 47.4
     - 53.3
   * - startup (us)
     - at most 100
     - 68.1
     - 76.3
     - 66.2
     - 70.3
   * - offset (mV, 3σ)
     - −10 to 10
     - −7.96 to 8.05
     - −7.34 to 7.38
     - −7.56 to 7.61
     - −6.96 to 6.87
   * - feedthrough (%, 3σ)
     - at most 7.94
     - 0.49
     - 0.43
     - 0.49
     - 0.61
   * - trim_floor (uA, 3σ)
     - at least 0.2
     - 0.359
     - 0.248
     - 0.206
     - 0.417
   * - cm_fs_shift_lo (mV)
     - at most 20
     - 4.83
     - 7.67
     - 4.59
     - 19.70
   * - cm_fs_shift_hi (mV)
     - at most 20
     - 6.17
     - 4.30
     - 10.01
     - 48.59 (missed)
   * - rng_settle (us)
     - at most 50
     - 19.0
     - 23.0
     - 19.0
     - 24.0

Not run for any attempt: the model bench and its rows (model_gain, sfdr and the
fitted-gain rows), swing, the crossing configuration, the extracted core, and the core's DRC and LVS.

4. Result
---------

Attempts 1 and 2 held every row that was run, and attempt 3 did not. The best
attempt lowered the noise by 11 %, to 353.8 nV/√Hz, against the 62 % that the row
needs. Attempts 1 and 2 combined would give about 340 nV/√Hz by the budget of
section 1, an estimate that was not simulated. The core and load fall only as the
square root of their current at a fixed overdrive, the load is bounded by headroom
and the amplifier does not scale with them, so 150 nV/√Hz needs several times the
supply row. Attempt 1 also widens the drawn core and draws 48.0 uA, which leaves
no room for the 1.7 uA that the class-AB output stage later took, so the design
was kept as it was.

The attempts were made before the offset and output-stage changes of the design
notes (notes 26 and 29). With them the channel reads 395.1 nV/√Hz at tt: the core
275.1, the load 243.5 and the amplifier with its 50 kΩ isolation resistor
143.8 nV/√Hz (``signoff sim sim/godquar_sim.toml noisebreak --corner tt``, core
extracted). The row stays in signoff/pending as out of reach with that figure.
