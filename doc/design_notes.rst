Godquar design notes
====================

Each entry records a failure met during design, its cause and its fix. Every figure
is from a run of `signoff sim signoff/godquar.toml BENCH --corner C` (or
`signoff run` for the mismatch rows and the crossings) with the testbench and corner
named beside it. In notes 1 to 10, and for the failures met in notes 11 to 19,
every block is simulated from its schematic. The final figures that notes 11 to 18
quote come from `signoff run` of signoff/godquar.toml and
signoff/godquar_crossings.toml, with the core extracted from its layout and the
other blocks from their schematics. Figures of single devices or blocks alone, and
of variants named as scratch netlists, come from testbenches that are not part of
the project. In notes 40 to 47 the channel testbenches simulate the core from its
extraction and the other blocks from their schematics, and the final figures come
from ``make datasheet`` (``signoff run`` of both channel configurations).

1. Core output sign
-------------------

With (XP, YP) and (XN, YN) draining to node A, as first planned, the core gave
I(A) − I(B) = −G·x·y (tt, x = +0.1 V, y = +0.2 V: I(A) = 9.99 uA, I(B) = 10.54 uA).
In a degenerated pair the (K/2A)·d² term outweighs the (K/2A³)·s² term, so a pair
whose gates move in opposite directions carries the larger current. The pairs
(XP, YN) and (XN, YP) now drain to A, which gives the intended sign at OUT.

2. Core gain peak
-----------------

The core gain K·(A² − 1)/A³ of the square law peaks at A = √3, but the devices run
near moderate inversion with body effect, and the simulated gain peaks near an
effective A of 2.1. The hi setting of VG sits at the peak and the lo setting on its
gentle side, which holds the core gain ratio lo/hi at 0.992 to 0.997 over the three
corners.

3. Triode mismatch
------------------

The first triodes (5/8, WL 40 um²) gave 10 nA of the core's 11.5 nA σ(I(A) − I(B))
at x = 0, y = +0.2 V, because a triode moves its pair current by 6 to 12 nA per mV of
threshold. The triodes were raised to two 16/12.8 halves in series (WL 410 um²) at
the same W/L.

4. Bias cascode start-up
------------------------

The cascode bias VCN of godquar_bias was set by a branch whose own sink was
cascoded from VCN. The loop started only from leakage, and VCN took 45 us to rise
after a 10 us supply ramp, so OUT settled in 105 us (startup, tt). The auxiliary
sink lost its cascode, and settling fell to 65 us.

Once the load sources were widened (note 5), their gates, about 100 pF in moderate
inversion, slewed from VDD at 1 uA, and settling rose to 116 us at tt and 128 us at
slow_cold. IBL now takes 2 uA from two sinks of godquar_bias into a diode of twice
the width, which costs 2 uA of supply and gives 68 to 79 us over the three corners.

5. CMFB trim mismatch
---------------------

With the PMOS sources at 83 % of the node current, the trims idled at 1.8 uA and
contributed 11.2 nA of σ(I(A) − I(B)). The offset row read −10.6 mV (mean − 3σ,
σ 3.41 mV, mismatch bench, 30 samples, tt). The sources were widened to 92 % of the
node current, so the trims idle near 0.8 uA, and the triodes of the core were
enlarged (note 3). With the final amplifier the offset reads −8.0 to +6.8 mV at
mean ± 3σ (σ 2.47 mV). The trims still reach 1.04 uA at the hi grid corners on fast
silicon at 0 C (dcgrid at 0 C).

6. CMFB loop compensation
-------------------------

A diode-connected CMFB output put a pole at 0.3 to 0.5 MHz against about 5 pF of
trim gate, and the loop had negative phase margin. The CMFB amplifier is now a
single-stage OTA whose output is loaded by a series RC, which makes the loop an
integrator with a zero near 290 kHz. The zero needs a capacitor about eleven times
the trim gate capacitance, hence the 51 pF MIM.

Resistors in the trim sources were tried first to cut the trim gate capacitance.
They compressed the trim range, held the loop gain near 25, and left 30 to 40 mV of
centre-tap error at the corners, so they were removed. The first IBC diode (4/8) put
the pin at 0.31 V at ss, 1.62 V, 0 C, below the 0.35 V that the bias sink needs. It
was widened to 20/8 and the mirror rescaled, which gives 0.44 V.

7. Amplifier headroom and compensation
--------------------------------------

With pfet_01v8 mirror devices the first-stage mirror node sat at 0.42 V at ss, 1.62 V,
0 C, and the feedback-pair device lost its drain-source voltage when OUT reached 1.3 V.
The mirror and output devices are pfet_01v8_lvt. The first compensation gave 30 to
45° of phase margin, because the mirror doublet and the output pole sat close to the
crossover. A nulling resistor of about 280 kΩ and a 0.29 pF Miller capacitor gave
59 to 68° at idle.

In the revised amplifier a 24/20 lvt mirror alone gave 1.7 mV of offset σ at the
taps, because pfet_01v8_lvt has a larger mismatch coefficient (about 10.9 mV·um). A
32/40 mirror cured the offset but dropped the mirror node to 0.71 V at ss and pushed
the feedback device into triode with OUT at 1.3 V. The mirror is now two 48/15 halves
in series (WL 1440 um²) with the node at 0.80 V. An output pfet of W = 30 held D2
0.25 to 0.4 V above D1, a systematic offset of 5 mV at the taps and only 30 dB of loop
gain at ff. At W = 4 its VSG equals the mirror's and the systematic offset is about
0.1 mV at OUT.

8. Amplifier input range
------------------------

The nfet_01v8_lvt input pairs of the first cut ran at about 0.1 V overdrive, so they
were fully steered at the 0.2 V full-scale input. The loop gain collapsed at full
scale, and linearity_lo read 3.3 % at slow_cold and 5.7 % once the channel gain was
trimmed to 19.4 /V (dcgrid). A larger overdrive was not possible, because the tail
node has only 0.26 V at ss, 1.62 V, 0 C. Each pair is now degenerated by about
300 kΩ of res_high_po between split 1 uA tails, and all three pairs are identical, so
their curvature cancels. With the bodies at VSS the feedback pair's common mode,
which follows OUT, still bent the transfer by 1.4 mV at OUT. Each input device now
sits in its own p-well over deep n-well with its body tied to its source, and
linearity_lo reads 0.41 % at slow_cold.

9. Amplifier well capacitance
-----------------------------

The isolated p-wells add capacitance from each source node to the deep n-well at
VDD. With an estimate of 60 fF a node the amplifier phase margin fell to 54.6° at tt
with OUT near 1.3 V (stability). The Miller capacitor was raised from 0.13 to 0.16 pF,
which gives at least 63.6° at the three corners and a channel bandwidth of at least
598 kHz (bandwidth, slow_cold). The well capacitance must be checked again once the
amplifier is drawn.

10. Channel gain over corners
-----------------------------

The core gain follows mobility at a fixed squaring current: it is 15 % above typical
at ss, 0 C and 18 % below it at ff, 70 C. The res_high_po corners move the load the
same way (high at ss, low at ff), so demod spans 147 to 244 mV over the three
corners. The string was lengthened to 4 × 460 um at 0.69 um width, which centres
the typical demod at 197 mV between the two limits of the function row.

11. Load source degeneration and headroom
-----------------------------------------

Each pfet_01v8 load source ran in weak inversion with a gm of 125 uS, so 1 mV of
threshold difference between the two sources moved X by 24.5 mV, and the sources
gave most of the noise. They are now pfet_01v8_lvt stacks with res_high_po
degeneration. The first cut used 29 kΩ (0.27 V of drop) on 377/31.4 stacks. The
sources then lost current above about 1.09 V at ss, 1.62 V, 0 C, while the hi-range
grid corners take a node to 1.13 V, and linearity_hi read 7.7 % at slow_cold (dcgrid).
The drop was cut to 0.16 V (17 kΩ) and the stacks widened to 500/31.4, so a source
keeps its current within 0.2 % up to 1.17 V there (a drain sweep of one source at
slow_cold). By hand, 1/(R + 1/gm) leaves a gm of about 43 uS, 8 mV at X for 1 mV of
threshold. The offset row reads −7.3 to +8.2 mV at mean ± 3σ and the noise row
397 nV/√Hz (`signoff run signoff/godquar.toml`), where the trims and the amplifier
mirror now share the offset with the sources.

12. Trim centring
-----------------

With the input common mode 20 mV below VQ, the core current fell below the fixed
source current and the trims cut off (finding 12 of the review). The source bias
diode now takes a mirrored copy of one trim's current on top of 2 uA from the bias
block, so the sources follow the core current and the trims stay between 0.5 and
1.5 uA over ±50 mV. This loop runs through the large source gates. Without a filter
it cut the CMFB phase margin from 55.7° to 42.3° at tt (stability), because it adds
a doublet below the crossover. A 1 MΩ and 2 pF filter at the copy's gate gave 49°.
A 1 uA bias share with a gain of 4.5 in the centring loop slowed start-up to 89 us
at tt, because the source gates slewed at 1 uA, so the bias share stayed at 2 uA
and the loop gain is 3.

13. CMFB margin with lvt sources
--------------------------------

Even with the centring path filtered out, the lvt sources cost about 8° of CMFB
margin against the pfet_01v8 ones (47.6° against 54.6° at tt, with a 1 nF filter
in a scratch netlist). The trims were reduced from 57/7 to 20/10, which quarters
their gate capacitance and moves the pole at CMO above 4 MHz, and the zero resistor
was raised from 22 to 30 squares. The margin is then 56.2° at tt, 57.2° at
slow_cold and 51.9° at fast_hot, and at least 51.9° at the crossings (stability, in
`signoff run` of both configurations).

14. Start-up with trim centring
-------------------------------

At slow_cold the trim-centring path made start-up wait for the CMFB amplifier to
slew CMO across the 51 pF from VDD to 0.42 V, and settling took 91.5 us (startup).
A small lvt pfet from CMO to ground, gated by the centre tap, now pulls CMO to one
threshold above the collapsed nodes at power-up. It is off in operation, where CMO
sits below the centre tap or at most 0.1 V above it. Settling is 57 to 68 us at the
locked corners and at most 70.2 us at the crossings (startup).

15. Stability sweep start
-------------------------

At ff, 1.98 V, 70 C with high passives, the loop gain of the CMFB was already at −47°
at 100 Hz, where the sweep started, and the margin measurement refused a valid loop
as if its feedback were positive. The sweep now starts at 0.1 Hz, where the phase is
−0.1°, and the measurement accepts a start phase between −45° and −135° when the
magnitude already falls there. A start near +90° or ±180° is still refused.

16. Amplifier swing at 1.62 V
-----------------------------

At sf, 1.62 V, 0 C the largest-product grid points asked the amplifier for 463 mV
above VCM, and linearity_lo read 2.78 % (dcgrid). The feedback-pair device had 48 mV
of drain-source voltage against a saturation voltage of 65 mV, because its gate
follows MID while its drain sits one mirror VSG below VDD, and the output pfet was at
the edge of saturation. The mirror halves went from 48/15 to 80/9 at the same area,
which raises D1 to at least 0.85 V, and the output pfet from 4/1 to 11.5/1, which
keeps D2 at D1. At that point the two devices now have 81 mV and 97 mV of margin, and
linearity reads 0.16 % (lo) and 0.72 % (hi) at sf_cold_low_vdd in the crossings run.
The larger mirror gm widens the offset σ by about 7 %.

With the larger output pfet the old 610 kΩ and 0.16 pF network left 5° to 19° of
margin, because the nulling resistor resonated with D2 near 3 MHz. It is now
370 kΩ with 0.24 pF. A smaller resistor trades margin for bandwidth: 330 kΩ gave
56.0° of amplifier margin at ss, 1.62 V, 0 C with low passives and 431 kHz at
ff, 1.98 V, 70 C with high passives, and 370 kΩ gives 57.7° and 420 kHz there.

17. Well diode model
--------------------

The amplifier's isolated p-wells were to be modelled with the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn. Its series resistance scales to a few
picoohms at 300 um² of well, and the operating point of a plain test deck with one
such diode behind 100 kΩ stops with a singular matrix at the diode's node and does
not converge. At an area of 30 it converges but breaks KCL by 0.22 uA. The wells are
therefore capacitors at that diode's largest value over the corners, 140 fF at
300 um² and 70 um of perimeter, and the diode's own DC path (reverse leakage of
femtoamperes) is left out.

18. Start-up output excursion
-----------------------------

During the 10 us supply ramp OUT follows VDD, because NBIAS of the amplifier charges
about 70 pF of sink gates at 1 uA and reaches 0.5 V only 17 to 21 us after the
start. A and B then fall to ground until the load sources and trims come up, and
when they recover the difference overshoots. A start-up kick on NBIAS halved the
first excursion but raised the second and drove the tail nodes to unphysical
voltages, so it was removed. The excursion is stated in the README.

19. Layout of the core
----------------------

In the first layout the drain of triode device 9 rose on metal 1 0.09 um from the
source drop of squaring device 6, and LVS found S1, S2 and S3 shorted. The triode row
was moved so that each triode drain rises under the middle of a squaring device.
With A and B on neighbouring tracks, the extraction gave 34 fF and 37.7 fF, because
B ran over the S1 track. Both now run between VSS shields on metal 2 and read 38.4 fF
and 39.5 fF, with 0.3 fF between them.

20. Degeneration factor of the model
------------------------------------

The model takes K and K_T from the replica's devices and computes A with the
specification's formula, which treats the triode device as a linear resistor. At tt
that gives A = 1.97 in lo and 2.15 in hi, both above √3, where the plan placed A_lo
and A_hi on either side of it. The hi tap ratio of the fit then reads 0.527 where the
string gives 0.5, because the formula lets the core's gain fall 3.3 % from lo to hi
while the fitted gains of the transistors (20.08 and 10.22 /V) fall under 2 % beyond
the string's factor of two. The model's gain is exact either way, because R_L and the tap
are fitted to the transistors' gains, and the range ratio of the transistors holds
1.97 to 1.98. The A of the formula should not be read as the A of the pairs
(1 + 2·V_s/V_ov from the replica's source voltage), which was not computed. The
figures come from the model bench at tt in ``signoff run signoff/godquar.toml``
(model fitted to the transistors with the core extracted).

21. Supply rejection at the carrier
-----------------------------------

The first supply-rejection testbench printed 72.7 dB at 1 kHz and 39.8 dB at 50 kHz at
slow_cold, against an expected 58 dB and 26 dB. It divided the response from VDD by
the gain from X (5 V/V at slow_cold with Y at full scale), while the expected
figures are the plain attenuation from VDD to OUT − VCM. The testbench now prints both,
and the attenuation read 58.7 dB and 25.8 dB there (``signoff sim
sim/godquar_sim.toml psrr --corner slow_cold``, core extracted). A scratch transient
with 20 mV of 50 kHz ripple on VDD gave the same attenuation as the AC sweep
(schematic).

25.8 dB at the carrier frequency was too little, and the path was the Miller branch.
D2 must follow VDD to keep the output pfet's current, while the loop holds OUT still,
so the 0.25 pF compensation capacitor carries 2π·f·Cc of current a volt of ripple.
The first stage can supply it only from an input error, 25.8 mV a volt at MID at
50 kHz, which the noise gain of 2 carries to OUT. The load, the CMFB with its 51 pF
zero network and the input-well capacitors each moved the figure by under 2 dB in
scratch variants. A copy of the compensation branch (2 × 390 um res_high_po_0p69 and
an 11 by 11 um MIM) from D1 to VSS now draws the same current from the mirror diode,
and the mirror delivers it to D2. The attenuation at 50 kHz rose to 53.0, 50.5 and
53.2 dB at tt, slow_cold and fast_hot (65.4 dB at 1 kHz at slow_cold), with bandwidth,
phase margins, demodulated output and start-up within 1 % of their values before
(``signoff sim sim/godquar_sim.toml psrr stability bandwidth --corner
tt,slow_cold,fast_hot``, core extracted, and the same testbenches with demod and
startup on the schematic).
The range-change settling at fs, 1.98 V, 70 C moved from 19 to 22 us, because the
running mean now overshoots by 4.1 mV against 3.9 mV, just past the 4 mV band
(``signoff run signoff/godquar_crossings.toml`` and ``signoff sim
signoff/godquar_crossings.toml rangestep --corner fs_hot_high_vdd`` with the earlier
amplifier, core extracted). At
sf, 1.62 V, 0 C it reaches only 41.9 dB on the schematic, because the output pfet's
finite gain leaves D1 − D2 following the supply and the amplifier then drives a
difference onto the nodes. The extracted core gives the same 41.9 dB there in the
psrr run of ``make datasheet``.

22. Noise breakdown
-------------------

The noisebreak testbench (``signoff sim sim/godquar_sim.toml noisebreak --corner
tt``, core extracted, schematic within 0.05 nV/√Hz) splits the 397 nV/√Hz
X-referred at tt (lo, 50 kHz) into the core (280 nV/√Hz), the load (245), the
amplifier (137) and the bias (22), with 18 nV/√Hz from the 10 kΩ testbench sources. In a scratch regrouping of its raw file,
the triode degeneration devices of the core gave more than the squaring devices (218
against 175 nV/√Hz), and within the load the res_high_po degeneration of the sources
gave 181, the trims 119, the source pfets 99 and the string 55 nV/√Hz. The stretch row
of 150 nV/√Hz therefore needs less noise from the triode devices and from the load's
degeneration first. Three attempts within the supply row are recorded in Godquar
X-referred noise, section 3, and none comes near the row (note 24).

23. Shelf in the channel response
---------------------------------

Above the −3 dB point the response from X to OUT flattens near −11 dB from about
1.5 MHz, rises a little near 3 MHz and falls steeply above 4 MHz, at every corner and
in both ranges. Two real poles at the node corner and the loop crossover would give
−21.5 dB at 3 MHz. The shelf is the lead zero of the amplifier's nulling resistor:
369 kΩ and 0.249 pF put it at 1.8 MHz, above the crossover, and beyond it the loop
gain stops falling near β·(Gm/2)·(Rz − 1/gm2), about 0.42 by hand against 0.46 to
0.57 simulated. Only half of the feedback pair's Gm counts there, because the 80/9
mirror stacks have a pole at 0.45 MHz. The loop phase reaches −180° near 4 MHz with
a gain margin of 9.0 dB at tt and 6.5 dB at slow_cold, which makes the rise. Scaling
Rz by 0.5 to 1.25 moved the loop gain at 3.16 MHz from 0.26 to 0.58, while cancelling
the gate-drain capacitances or buffering Cc moved the shelf by under 0.7 dB.

The shelf does not reach the application's band. From 50 to 400 kHz the response
stays within 0.33 dB of a single pole of the same bandwidth, with 1.0 to 1.6° more lag
at 50 kHz, and its noise bandwidth is 0.87 to 1.10 times that pole's (tt, slow_cold and
fast_hot, both ranges, extracted core). Halving Rz and raising Cc to 13.5 by 13.5 um
would remove it and raise the gain margin to 15.6 dB, but the bandwidth at slow_cold
hi would fall from 493 to 457 kHz on the schematic, which leaves too little above the
400 kHz row once the core is extracted and the crossings are run. The compensation
was later changed for the ADC's light and heavy loads (note 25). These figures come from scratch testbenches built on the bandwidth and
stability benches, with the core from its schematic unless named.

24. Noise attempts
------------------

Three changes aimed at the stretch noise row were simulated with every block on its
schematic and then withdrawn (Godquar X-referred noise, section 3). Widening the
load sources' degeneration to a 0.24 V drop on the 2 × 15.7 um stacks, and then on
500/(2 × 10) um stacks, took their drain headroom, and linearity_hi read 2.17 % at
slow_cold (dcgrid). Stacks of 700/(2 × 8) um, deep in weak inversion, gave 1.59 %
there and the noise fell only from 396.9 to 384.2 nV/√Hz. Moving A_lo from 2.35 to
2.75 with a lower VG needed the range step of VG cut from 1/4 to 1/8 to hold the
range ratio. A_hi then sits closer to A_lo, and the hi range failed two rows at
slow_cold, with linearity_hi at 2.39 % and cm_fs_shift_hi at 48.6 mV (dcgrid,
cmoffset), so this change was not carried further.
Cutting the VQ replica to 7.5 units to feed a core 1.25 times wider drew 50.9 uA at
tt (supply), so it was cut to 7 units (48.0 uA, 353.8 nV/√Hz).

25. Amplifier margins at the ADC's loads
----------------------------------------

With the ADC load taken from 0.3 to 5 pF on OUT, the amplifier loop read a gain
margin of 3.7 dB at slow_cold with 0.3 pF and a phase margin of 43.2° at fast_hot
with 5 pF (``signoff sim signoff/godquar.toml stability psrr --corner
tt,slow_cold,fast_hot --at cload=0.3p,2p,5p``, core extracted). The nulling
resistor trades one against the other. At 15 kΩ the gain margin rose to 9.0 dB and
the phase margin fell to 30°. Doubling the Miller capacitor gave 13.2 dB and 54.8°,
but the bandwidth at slow_cold fell to 372 kHz. A capacitively coupled nfet sink,
driven from D2, doubled the output stage's gm but gave 43.6° at 5 pF, because the
load still set the output pole. The fix takes the load out of the loop. A 50 kΩ
res_high_po resistor now joins the amplifier's drive node to OUT, and the divider
senses the drive node. The load then adds at most 20 uS beside the output stage's
gm, so the output pole no longer follows it. A 100 kΩ resistor gave more margin but
left 397 kHz of bandwidth, and 25 kΩ gave 49.4° at 5 pF. With the class-AB stage of
note 26 and a 170 kΩ nulling resistor the loop holds 11.6 dB and 59.0° or more at
every load, corner and crossing. Each variant above was run with the same command,
and the bandwidth with ``signoff sim signoff/godquar.toml bandwidth --corner
slow_cold``, core extracted. The final figures come from ``signoff run
signoff/godquar.toml`` and ``signoff run signoff/godquar_crossings.toml``, core
extracted and the other blocks on their schematics.

26. Sampling kickback
---------------------

A 2 pF capacitor reset to VDD and connected to OUT at VCM − full scale turns the
output pfet off, and the 7 uA class-A sinks then slew OUT for about 0.4 us. The
error at the end of a 2 us acquisition read 2.7 mV at tt and 9.0 mV at slow_cold
(``signoff sim signoff/godquar.toml kickback --corner tt,slow_cold,fast_hot``, core
extracted, as for every kickback figure of this note unless named). Five boost circuits that sense the pfet's current or couple
D2 to an extra sink brought slow_cold under 0.4 mV but left 1.0 to 2.3 mV at
fast_hot, because D2 still rose by up to 0.28 V while the pfet was off, and OUT
undershot by about 100 mV as D2 came back. The output stage is now class AB. A
floating pfet and nfet pair between the two output gates, biased from two diode
stacks at each rail, forms translinear loops that hold 7.4 to 8.2 uA at rest, and
moves the sink's gate with D2, so neither device turns off and D2 moves by tens of
mV. The pair's 0.25 uA is drawn from D2. A plain sink of the same current on D1 left
35 dB of supply rejection at 50 kHz at slow_cold (psrr), because it saw 0.55 V more
drain voltage than the sink on NG. A copy of the floating
pair on D1 now puts its sink at the voltage of NG. The first diode stacks left the
VB3 sink 0.07 V from VSS at slow_cold (scratch operating point, every block on its
schematic), so the pair devices and their diodes were made 16 times wider at the
same ratios. With the 80/18 mirror the sample then read 0.13 mV at the locked
corners but 0.54 to 0.56 mV at ff, 1.98 V, 70 C with high passives (``signoff sim
signoff/godquar_crossings.toml kickback``), a tail of the mirror's pole near
0.45 MHz. Mirror stacks of half the area (56/12.6)
give 0.20 mV or less at every corner and crossing, and raise the σ of the 120-sample
offset from 1.91 to 2.14 mV (``signoff run``, both channel configurations).

27. Supply ripple above the crossover
-------------------------------------

The swept attenuation from VDD to OUT − VCM fell to 1.6 dB at 3.2 MHz in lo and
−4.1 dB in hi at slow_cold, from the loop peaking of note 25, and read only 7.8 dB
at 1 MHz at fast_hot (``signoff sim signoff/godquar.toml psrr --corner
tt,slow_cold,fast_hot``, 2 pF, core extracted). The isolation resistor removes the
peaking and low-passes the drive node with the ADC load, so the least attenuation to
10 MHz is now 5.9 dB or more at every corner and crossing (``signoff run`` of both
channel configurations, core extracted). The nine times larger load degeneration
resistors of note 29 lie over an n-well at VDD, because over the substrate their
capacitance took the least attenuation to 3.4 dB near 1.3 MHz at tt against 6.7 dB
(same psrr command). The 1 MHz figure stays at 6.6 to 11.2 dB. In scratch
copies of the psrr run at fast_hot (core extracted), feeding the amplifier, the load or the replica
alone from a quiet supply raised it only from 8.0 dB to 9.0, 11.2 and 11.3 dB, so the
ripple reaches OUT through every block near the amplifier's crossover. The attempts
are recorded in Godquar supply ripple at 1 MHz, and the two rows stand in
signoff/pending.

28. Offset breakdown
--------------------

The offset referred to X (lo, Y at +full scale, as in the offset row) was split by
device in a scratch copy of the mismatch testbench at tt, with mismatch off and the
core extracted. The threshold of each MOS was moved by 1 mV through the BSIM4 instance
parameter delvto, which is where the kit draws its mismatch, and the body and head of
each res_high_po by 0.1 %. Each change of OUT − VCM at x = 0, divided by the channel's
DC gain of 4.01 V/V, gives the device's sensitivity. Each sensitivity was multiplied
by the device's own σ from the kit's coefficients (3.36, 5.46, 5.86 and 10.89 mV·um
for nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, 2.06 %·um for the
res_high_po body and 6.3 %·√um for its heads), and the products were added in squares
over each group. The bias mirrors, the replica, the CMFB amplifier, the source diode
and its copy path, the tapped string and the amplifier's switches, degeneration,
divider and output stage move both nodes alike or change only the gain, and together
give under 0.03 mV.

The table gives each group with the σ(V_T) of one device, the largest sensitivity in
the group in mV at X per mV of V_T (per 0.1 % for the resistors), and the group's σ at
X and share of the variance, before and after the changes of note 29.

================================  ==================  ===========  ===========  ======  ===========  ======
Group                             σ(V_T) of a device  Sensitivity  σ before     Share   σ after      Share
================================  ==================  ===========  ===========  ======  ===========  ======
CMFB trims                        0.41 → 0.26 mV      2.57         1.51 mV      36 %    0.96 mV      27 %
Core squaring devices             0.28 → 0.20 mV      1.60         1.12 mV      20 %    0.79 mV      19 %
Source degeneration resistors     0.050 → 0.029 %     1.20 → 0.40  0.86 mV      12 %    0.28 mV      2 %
Amplifier mirror                  0.41 mV             1.27         0.83 mV      11 %    0.83 mV      20 %
Core triodes                      0.23 → 0.17 mV      1.53         0.72 mV      8 %     0.51 mV      8 %
Load source pfets                 0.12 mV             3.47         0.68 mV      7 %     0.68 mV      14 %
Amplifier input pairs             0.55 mV             0.49         0.54 mV      5 %     0.54 mV      9 %
Amplifier tail sinks and bias     0.12 mV             0.82         0.23 mV      1 %     0.23 mV      2 %
Root-sum-square                                                    2.50 mV              1.84 mV
================================  ==================  ===========  ===========  ======  ===========  ======

The sums agree with the testbenches. Before the changes the 30 fixed samples of the
mismatch testbench gave σ = 2.60 mV and 120 samples of the offset testbench 2.60 mV
(``signoff sim signoff/godquar.toml mismatch --corner tt`` and ``offset --corner tt``).
After them the same runs gave 1.48 mV and 1.89 mV, and 120 samples of seed 11
(``--samples 120 --seed 11``) gave 1.78 mV. In a stacked device the half at the drain
counts about twice as much as the half at the source (3.47 against 1.81 mV/mV for the
load sources, 1.27 against 0.67 for the amplifier mirror).

29. Offset margin
-----------------

The offset row read −7.3 to +8.3 mV (mean ± 3σ of the 30 fixed samples, mismatch, tt)
and 120 samples read −8.2 to +7.4 mV (offset, tt), so the row passed or failed with
the draw. The trims, the core and the source degeneration resistors gave two thirds
of the variance (note 28). Three changes were kept:

- Each source degeneration resistor is three 5.73/904.6 um segments in parallel
  instead of one 5.73/300 um, at the same 17.15 kΩ and nine times the area.
- The trims went from 20/10 to 31.3/15.65 at the same W/L, and the zero capacitor of
  the CMFB from 160 by 160 to 196 by 196 um (51 to 77 pF) to hold the CMFB margin
  (note 30). The start-up clamp went from 2/2 to 6/2 (note 31).
- The core devices have twice the area at the same W/L: squaring halves of 16.26/17.68
  instead of 11.5/12.5 and triode halves of 22.63/18.1 instead of 16/12.8. The replica's
  stack follows them, and the core layout has a fourth tap row (note 32).

The table gives the figures before and after, at tt unless named. They come from
``signoff sim signoff/godquar.toml BENCH --corner C -j 2`` with the core extracted,
and the mismatch figures are mean ± 3σ.

==================================  ======================  ======================
Figure                              Before                  After
==================================  ======================  ======================
Offset, 30 samples                  −7.3 to +8.3 mV         −4.4 to +4.5 mV
Offset, 30 samples, slow_cold       −6.8 to +7.8 mV         −4.0 to +4.2 mV
Offset, 30 samples, fast_hot        −8.2 to +9.1 mV         −5.1 to +5.2 mV
Offset, 120 samples                 −8.2 to +7.4 mV         −5.6 to +5.7 mV
Offset, 120 samples of seed 11      not run                 −5.2 to +5.4 mV
Supply current                      45.8 uA                 45.8 uA
CMFB margin, tt / slow_cold / ff    56.2 / 57.2 / 51.9°     52.7 / 51.0 / 51.6°
Amplifier margin, tt                66.4°                   66.8°
Start-up, tt / slow_cold / ff       62.3 / 68.6 / 57.2 us   69.4 / 85.3 / 83.1 us
Bandwidth, tt                       595 kHz                 714 kHz
Demodulated output, tt              200.6 mV                200.8 mV
Linearity lo / hi, slow_cold        0.30 / 1.12 %           0.31 / 1.13 %
Trim floor (mean − 3σ)              0.38 uA                 0.35 uA
==================================  ======================  ======================

The core alone raised the bandwidth. The old core with the new load gave 595 kHz
(bandwidth, tt), and the cause of the rise was not traced. The amplifier's mirror
and input pairs now hold 29 % of the variance and were not changed.

30. Trim area and CMFB margin
-----------------------------

Trims of 40/20, four times the area at the same W/L, cut the CMFB margin from 56.2°
to 33.4° (stability, tt), and 28/14 gave 48.0°. The trim gates load CMO, where the zero
resistor sets the impedance above the zero, and the pole there moved toward the
crossover. A lower W/L at the same area would keep the gate capacitance but needs more
overdrive, and CMG already sits at 0.42 V at slow_cold (scratch operating point). With
28/14 trims, 20 and 40 squares of zero resistor gave 42.1° and 45.4°, so 30 squares
stayed. The zero capacitor was raised to 196 by 196 um instead, which moves the zero
from about 210 to 140 kHz by hand. With it, 28/14, 31.3/15.65 and 34.6/17.3 trims
gave 56.4°, 52.7° and 48.9° at tt and 54.8°, 51.6° and 48.5° at fast_hot. The
31.3/15.65 trims keep the 51.6° that fast_hot had before.

31. Start-up with the larger core
---------------------------------

The start-up row at slow_cold rose from 68.6 us to 76.5 us with the larger core and
resistors, and to 89.4 us once the 28/14 trims and the 77 pF capacitor were added
(startup). In a probed copy of the slow_cold run, VG of the replica took about 45 us
to settle while it charged the triode gates, which are now twice the area, and A and
B stayed near ground from 25 to 65 us while CMO came down from the clamp's level to
0.42 V at the CMFB amplifier's tail current of about 1 uA into the larger capacitor.
The clamp was widened from 2/2 to 6/2, which gave 84.6 us. The final design reads
69.4, 85.3 and 83.1 us at tt, slow_cold and fast_hot, and at most 90.5 us
(sf_cold_low_vdd) at the crossing corners (``signoff sim
signoff/godquar_crossings.toml startup``), against the 70.2 us that the signed-off
crossing run reported. A faster VG would need more replica current, which the supply
row cannot spare, so the start-up margin of 9.5 us at that crossing stands.

32. Tap rows of the larger core
-------------------------------

The squaring devices at 16.26 um wide leave their top edge 16.8 um from the tap row
below them, beyond the 15 um of LU.2, so a tap row now runs above their gate heads,
under the gate risers, and the straps reach it. The planted fault that left out the
tap row below the squaring devices then no longer failed DRC, because the tap row
above the triodes is within 10.8 um of their bottom edge. The fault now leaves out
the new row instead, and `signoff run signoff/godquar_core.toml` passes with it
failing DRC as planned.

33. Split of the load source stacks
-----------------------------------

Because the drain-side half of a load source counts about twice as much as the other
(note 28), the area was shifted toward it. Halves of 12.4 and 19 um at the same total
length gave 0.456 mV² against 0.464 mV² of offset variance from the source pfets,
so the equal halves stayed. Halves of 10 and 21.4 um stopped ngspice with "could not
find a valid modelname", because pfet_01v8_lvt has no model bin above 20 um of length.

34. Noise breakdown of the isolation resistor
---------------------------------------------

After the 50 kΩ isolation resistor was added to the top cell, the noisebreak
testbench stopped with "noise of r.xdut.xriso.x0.rbody comes from no known block",
because its reduction groups every noise source by the block it sits in and refuses
one it cannot place. The resistor belongs to the amplifier's output, so its noise is
now counted with the amplifier, and the breakdown still adds up to the total
(``signoff sim sim/godquar_sim.toml noisebreak --corner tt``, core extracted).

35. Stale core layout after a core change
-----------------------------------------

``signoff sim`` reads the core from ``build/gds/godquar_core.gds`` as it finds it, and
only ``make layout`` redraws it. After the core's devices were doubled, runs made
before ``make layout`` simulated the earlier layout, and their offset read σ 2.15 mV
against 1.91 mV with the layout redrawn (offset, 120 samples, tt). Those runs were
discarded, and every figure of notes 25 to 27 comes from a run whose layout matched
the core of its day. ``make test`` and ``make datasheet`` draw the layout before
they run.

36. Common mode of the nodes at twice the carrier
-------------------------------------------------

The core's common-mode current carries the x² and y² terms, so at full scale each
node draws about 0.35 uA (lo) to 0.55 uA (hi) more and less at twice the carrier,
and up to about 1 uA with X's common mode 50 mV below VQ, where the X devices near
weak inversion. The nodes' common mode has only their own 2 pF to integrate it on,
so the CMFB loop alone held it. That loop crossed over near 440 kHz with its zero at
140 kHz, and at 100 kHz the 77 pF and 14 kΩ on CMO needed up to 1.6 uA to swing the
trim gates, against the CMFB amplifier's 1.2 uA tail. The amplifier slewed, the
loop rectified, and with X's common mode 45 mV below VQ the nodes fell into a state
that swung from 0.39 to 1.33 V every cycle at tt and stayed there until the common
mode returned. The demodulated output was then off by 3.8 % of full scale at tt and
5.6 % at sf, 1.62 V, 0 C (electrode, 50 Hz at ±50 mV on X, lo). Removing the
start-up clamp changed nothing at tt, so the clamp only deepened the state.

Each step below was run with the electrode testbench in a scratch copy of its 50 Hz
run (negative half only) and with ``signoff sim signoff/godquar.toml stability
--corner tt,slow_cold,fast_hot``, on scratch copies of the load, every block but the
core on its schematic.

- Twice the tail current stopped the slewing (0.08 % at tt) but moved the crossover
  to 718 kHz, near the trim-gate pole, and left 41° of margin. Degenerating the pair
  back to its old gm restored 52° but left sf, 1.62 V, 0 C at 3.1 % (lo), with the
  nodes at 0.46 to 1.29 V. The loop gain at twice the carrier stays near 4 in every
  version of this loop, because the 8 pF of trim gate sets the highest usable
  crossover.
- A 20 pF capacitor on the centre tap returns the common-mode current through the
  string halves, 206 kΩ for both nodes, so the nodes no longer integrate it on 2 pF.
  With the centre tap still the sensed node, its pole cancelled the zero that it adds
  to the loop, and the margin fell to −13°.
- Sensing A and B directly keeps that zero. One pair with a device at each node
  rectified the hi-range difference (the common mode sat 45 mV low at ss, 1.62 V,
  0 C). Sensing the hi taps halved the loop gain and the margin fell to 42°. Two
  pairs, one for each node against VCM, have an odd transfer and rectify nothing,
  but with a source resistor to a shared tail they had no headroom at ss, 1.62 V,
  0 C: their sources and the pfet mirror diode at 0.39 V put the node-side device
  out of saturation when B rose to 1.2 V, and the common mode rose 90 mV at the
  hi-range grid corners (linearity_hi 2.68 %, ``signoff run``).

The kept load has the 20 pF centre-tap capacitor, and two pairs that sense A and B
against VCM, each with a 0.5 uA sink under every device and 800 kΩ between its
sources, so no DC drop costs headroom and each pair stays linear to about ±0.45 V.
The mirror is pfet_01v8_lvt, which keeps its diode near 0.87 V at ss, 1.62 V, 0 C.
The four sinks copy the bias block's reference diode through IREF, which removes the
IBC branch, its 1 uA diode and 0.44 uA mirror, and lowers the supply from 47.5 to
46.6 uA at tt. CMO carries only the trim gates, and the 77 pF MIM is gone. The
remaining cost is a small common-mode error at large differences: at the hi-range
grid corners the nodes' common mode sits up to 34 mV above VCM at ss, 1.62 V, 0 C
(scratch DC sweep, every block but the core on its schematic), because each sense
device's threshold rises with its source, and linearity_hi reads 1.41 % there
against 1.15 % before. Tying each sense device's body to its source in an isolated
p-well halved that error and gave 1.29 % in a scratch copy, and was not adopted,
because it needs four deep n-well pockets for a row that holds with margin.

The figures below come from ``signoff run signoff/godquar.toml`` and ``signoff run
signoff/godquar_crossings.toml``, core extracted, the other blocks on their
schematics. The nodes' common mode moves by at most 36 mV over the carrier cycle
(node_cm_hi at slow_cold) against ±92 mV at tt in lo on the load of 2ed80d8 (demod), and the clamp's drive,
CMG − (A + B)/2, is at most 71 mV (fs, 1.98 V, 70 C) against the clamp's threshold of
0.47 V there. X's common mode at ±50 mV moves the demodulated output by at most
0.36 % of full scale in lo and 0.62 % in hi (electrode), the CMFB margin is 49.8° or
more, start-up takes 38 to 47 us instead of 68 to 90 us, and the offset of 120
samples reads −5.9 to +6.5 mV.

37. Range-change settling figure
--------------------------------

rng_settle read 18.999 us at every corner, because it was the 20 us window of a
trailing mean over one carrier period. The figure is now taken on the error of OUT −
VCM against the steady state of the new range, its last carrier period before the
next change, repeated. The error is averaged over half a carrier period, one period
of the second harmonic, in windows that begin after the change, and each window's
mean is placed at its centre. An ideal step reads zero, and a decay its true time
within 0.2 us (tests/test_figures.py). A first version judged the raw error sample by
sample. It read 137 us with X at the hi full scale at ff, 1.98 V, 70 C with high
passives, because the carrier ripple's shape follows the inputs' common mode while it
settles with the network's 1 ms, and stays 3 to 5 mV off for that long while the
demodulated error is under 1.5 mV. That figure is still printed as rng_raw_up_us and
rng_raw_down_us. The electrode steps are judged the same way against the run with no
common mode.

With X at the hi full scale the change from the overloaded lo range took 355 us at tt
and 1,675 us at sf, 1.62 V, 0 C on the load before note 36 (trailing mean, rangestep).
With the load of note 36 both changes settle in 5.6 to 11.6 us at every locked and
crossing corner (rng_settle_overload, sign-off runs above).

38. ADC load for bandwidth and acquisition
------------------------------------------

The 50 kΩ isolation resistor and the ADC load form a pole outside the amplifier loop,
near 0.56 to 0.64 MHz at 5 pF. At 5 pF the bandwidth read 368 kHz at slow_cold and
338 kHz at ff, 1.98 V, 70 C with high passives, against 400 kHz, and a 5 pF sample
reset to a rail read 0.49 mV at tt and 0.91 to 1.97 mV at slow_cold and that crossing
after a 2 us acquisition, against 0.4 mV (``signoff sim signoff/godquar.toml bandwidth
--at cload=5p`` and ``kickback --at csample=5p``, core extracted, load of 2ed80d8). A
smaller resistor moves the pole but does not rescue the acquisition. At sf, 1.62 V,
0 C with OUT 460 mV above VCM and the capacitor reset to VSS the sample read 1.11,
1.00 and 0.93 mV at 25, 30 and 35 kΩ. The error comes from the output stage, whose
pfet sits at the edge of saturation and sources only 25 to 30 uA, so OUT overshoots by
38 mV and still rings by about 1 mV at 2 us (scratch copy of the kickback testbench
with internal nodes saved). At 25 kΩ the amplifier's margin fell to 53.4° at ss,
1.62 V, 0 C with low passives, and at 30 kΩ to 55.1°. The resistor stays at 50 kΩ,
and bandwidth and acquisition are stated to 2.5 pF, where the rows bandwidth_load and
kickback_load hold them at every locked and crossing corner, while 0.3 to 5 pF holds
for the stability rows. On the load of note 36 the same 5 pF runs read 334 kHz and
1.99 mV at worst (ff, 1.98 V, 70 C, high passives, ``signoff sim
sim/godquar_sim.toml bandwidth --at cload=5p`` and ``kickback --at csample=5p``).

39. Planted CMFB fault after the load change
--------------------------------------------

The fault that drew the trim-centring copy mirror to the CMFB bias pin IBC no longer
applied, because the IBC branch is gone. It now draws the copy mirror's outputs to
its own diode node, which leaves the sources on their 2 uA bias alone, so each trim
carries about 4 uA (scratch operating point at tt and slow_cold). The loop then
crosses over near 0.83 MHz and its margin falls to 38.6° at tt and slow_cold
(``signoff sim signoff/godquar.toml stability``, scratch copy of the load), so
cmfb_phase_margin catches it. The string-length fault was rebased on the new load
and still moves fitted_gain_lo_tt.

40. Precharge of the coupled inputs
-----------------------------------

Through the recommended network (1 nF coupling and 1 MΩ to VQ on each input) the
coupling capacitors start empty and charge from VQ, which can source only the
replica's 2.5 uA. The demodulated output settled within 4 mV 2.9 to 3.6 ms after a
10 us supply ramp at the locked and crossing corners (startnet testbench on the
channel of a452ecc, 6 ms record, scratch worktree). A precharge that shorts the pins
to a buffered VQ, or a follower on each pin, also shorts the carrier: the startup
row, whose sources follow VQ through 10 kΩ, would read the whole precharge as
settling, and a switch that opens while the carrier runs leaves each capacitor
holding the carrier's phase of that moment, 14 to 28 mV at the pins with ideal
switches opened at 300 us. The precharge (``cells/godquar_pre.spice``) therefore
moves only the common mode of each input pair. A loop senses the mean of XP and XN
(and of YP and YN) against VQ and drives equal currents, up to 10 uA, into both
pins, so the signal passes while the capacitors charge, and a timer ends it 342 to
610 us after the supply ramp (startnet, precharge_us,
every locked and crossing corner). The output now settles 180 to 299 us after the
ramp (startnet). The timer's first charge device, 1/4 um against a 4/4 um diode,
ended the precharge at 110 us at tt instead of about 400 us: at 1.8 V of drain
voltage its drain-induced barrier lowering gave three times its share of the diode
current (scratch copy of the startup testbench with the timer node saved). It is
now 1/16 um.

41. Width bins in mirrors
-------------------------

The precharge's first mirrors took 20 um outputs from 4 um diodes. At tt the pfet
output carried 12 % less and the nfet output 10 % more than five times the diode
current (scratch testbench of the bare mirrors at 0.86 V), so the loop sank 1.6 uA
at balance and held the pins' common mode 105 mV low. Outputs built from five units
of the diode's width bring the balance current to 0.05 uA, a few millivolts at the
pins. The keeper sink of the bias block met the same effect: a single 0.5/12 device
read 22 % low against the 5/12 reference at tt, while nine reference units in series
give 0.1 uA within 2 % at every corner. The keeper copies the replica at one tenth of
its W/L with chains of segments near the replica's widths, because one tenth of each
width fell into the narrow bins and held VQ 6 to 13 mV high in power-down.

42. A 0.42/20 nfet at ss
------------------------

Every operating point failed at ss, 0 C once the timer took its bias from a 0.42/20
sink, and also for that device alone between IREF and a 1 V source. The control
pins' input stage met the same device, whose ss model returns NaN at zero drain
voltage. Four 1/20 devices in series replace it in the timer, and the input stage
uses L = 15.

43. Start-up clamp in power-down
--------------------------------

The first power-down drew 11.8 uA at tt (powerdown testbench, scratch replica
without the keeper). The load's start-up clamp, a pfet from CMG to VSS gated by the
centre tap, conducted 7.2 uA, because CMG is held at VDD in power-down while the
nodes and the centre tap discharge. A series switch on the clamp, open in
power-down, brings the supply to 0.48 uA at tt with the keeper.

44. CMFB margin behind the input network
----------------------------------------

The stability testbench drove X and Y about an ideal copy of VQ. The CMFB loop moves
VG through the core's triode devices, VG moves VQ, and that copy returned it to the
inputs. With the keeper sharing VQ the CMFB margin at tt fell from 56.2° to 52.0°,
and with the inputs about a copy of VQ filtered as the network filters it the margin
read 44.8° at tt and 41.1° at slow_cold (scratch copy of the testbench, 800 kΩ in
the CMFB pairs). The keeper now runs in power-down only, so it no longer shares VQ
in operation. The testbench now filters its copy of VQ. The CMFB pairs' source
resistors went from 800 kΩ to 1.6 MΩ, which lowers the crossover from about 480 to
390 kHz and gives 47.3° at ss, 1.98 V, 0 C and 48.9° at slow_cold (stability, every
locked and crossing corner). It costs loop gain: linearity_hi at slow_cold rises
from 1.41 % to 1.88 % and the nodes' common mode swings by up to 66 mV in hi, against
2 % and 75 mV. With 1.2 MΩ the margin was 44.1° and with 1.4 MΩ 45.7° at ss,
1.98 V, 0 C.

45. Hysteresis in a DC sweep
----------------------------

A DC sweep of RNG through the input stage showed a false 30 uA and thresholds that
moved between points. signoff runs ngspice in its hsa compatibility mode, in which
each DC point is solved afresh instead of from the previous one. The control pin
testbench therefore sweeps each pin with a 2 ms ramp up and down, which shows the
hysteresis.

46. Keeper and range change in power-down
-----------------------------------------

The first keeper ran in both modes and shared VQ with the replica at the same
current density. It added 0.44 uA to the running supply and moved the CMFB margin of
the unfiltered stability testbench (note 44). It now runs in power-down only: the
bias block's keeper sink has a series switch closed by PD, and while the channel runs
the keeper's input and its VG are held at their rails. The running supply is back to
46.7 uA at tt. The keeper sets its own voltage within 2.9 mV of the running VQ of
either range (scratch operating points of the replica alone), but
it drives the input network's 4 nF through about 1 MΩ of its own, so after RNG
changes in power-down VQ moves towards the new range with about 5 ms. After 400 us
it was still 16 to 20 mV from the new range's running VQ (powerdown, changed run).
The inputs then start about 20 mV off, which the channel carries without leaving the
4 mV band: the wake-up after a range change settles as fast as the plain one
(wake_rng_lo, wake_rng_hi). While VG recovers at wake-up, the replica's VQ branch
lifts VQ for about 10 us, which moves the inputs by 5 to 8 mV and decays with the
network's 1 ms. Holding VG in power-down or a buffered keeper would remove both, at
more current or area.

47. Nodes' common mode at the hi-range grid corners
---------------------------------------------------

At ff, 1.62 V, 0 C with high passives the hi-range linearity error read 2.73 %
(dcgrid). A node at the bottom of the hi range, 0.67 V, left the sink under its CMFB
sense device 0.07 V, so the centre tap rose by up to 70 mV at the grid corners and
the high node's load source left saturation. The sense devices are now
nfet_01v8_lvt at W/L 1, which leaves each sink at least 0.12 V. Their lower gates
put the pairs' VCM-side devices, whose drains sit at CMG, in triode at sf, 1.62 V,
0 C, so the trims went from W/L 2 to W/L 4 at the same area, which lifts CMG by
about 45 mV, and the centring copy from W/L 1 to W/L 2. The wider trims move
offset_120 from −6.1 to +6.4 mV to −6.4 to +6.6 mV. linearity_hi reads 1.56 % at
that corner (``make datasheet``), and at most 1.56 % over 36 corners of tt, ss, ff,
sf and fs silicon at 1.62 and 1.98 V and 0 and 70 C, with the passives both ways for
tt, ss and ff (a scratch configuration of the dcgrid testbench, core extracted).
