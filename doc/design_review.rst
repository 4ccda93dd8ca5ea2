Godquar design review
=====================

1. Result
---------

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults that a case
shows. The plan was then fixed, and no limit was eased. The table below gives each
finding with its severity, the fix, and the testbench and row that now cover it. The
figures in the failing cases are the reviewers' hand estimates for the plan, not
simulation results.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first-order gain K/A of the source paper omits the (K/2A³)·s² term of a
       degenerated pair. The exact gain is K·(A² − 1)/A³, so at A = 1.3 and 1.5 the
       core gain is less than half of the planned value, demod reads about 85 mV and
       the range ratio about 1.47.
     - Serious
     - A_lo and A_hi are placed on either side of A = √3, where the core gain is equal
       in both ranges, and the factor of two comes from the taps.
     - demod (function_tt, function), dcgrid (range_ratio), every corner
   * - 2
     - With the corrected gain, 1 mV at X is 2.5 nA of node current, so the planned
       sizes give about 19 mV of offset at 3σ against 10 mV. The Y-linear mismatch of
       the pairs was left out and the trims were too small.
     - Serious
     - The offset budget is redone at 5 nA/mV with large squaring, triode, PMOS and
       trim devices, and the Y term is carried.
     - mismatch (offset), 30 samples at tt
   * - 3
     - The common-mode current of the core rises by up to 0.85 uA a node at the
       full-scale grid corners in hi. Trims with 10 % authority saturate and the
       nodes fall out of the squaring devices' saturation.
     - Serious
     - The trims get enough authority for the full-scale corners and the PMOS sources
       carry the rest of the node current. The CMFB loop is judged at idle and at the
       full-scale corners.
     - dcgrid (linearity_hi, trim current at the grid corners, trim_range_cold at
       0 C), stability (cmfb_phase_margin), every corner
   * - 4
     - A resistive difference amplifier puts a pole of its megohm resistors inside the
       amplifier loop, with about 35 to 40° of phase margin.
     - Serious
     - A differential-difference input stage senses the taps at gates, and the feedback
       divider is about 200 kΩ.
     - stability (amp_phase_margin), every corner
   * - 5
     - At slow_cold the taps sit at 0.8 to 1.0 V, where neither an nfet nor a pfet
       switch conducts well, so a switched tap loses up to 40 % of gain.
     - Serious
     - No switch carries signal current. RNG steers the amplifier's tail current
       between the lo-tap and hi-tap pairs, and switches a bias branch of the replica
       at the supply end.
     - dcgrid (linearity_lo, linearity_hi, range_ratio) at slow_cold, and at
       fast_hot_low_vdd in signoff/godquar_crossings.toml
   * - 6
     - An input resistor of the difference amplifier loads the taps differently in the
       two ranges, so the range ratio is 1.61.
     - Moderate
     - The taps are sensed at gates, so the ratio is the string's own.
     - dcgrid (range_ratio), every corner
   * - 7
     - At slow_cold the PMOS source gate sits near 0.16 V, below what a cascoded nfet
       sink needs, so the node current sags.
     - Moderate
     - Every bias output is sunk by the bias block into a wide pfet diode of the block
       that uses it, sized for a small overdrive. The bias sinks stay saturated down to
       0.3 V.
     - demod (function) and startup at slow_cold, and at the 1.62 V corners of
       signoff/godquar_crossings.toml
   * - 8
     - Devices longer than 20.2 um have no model bin, and ngspice stops.
     - Moderate
     - A longer device is a series stack of separate instances.
     - every testbench at every corner
   * - 9
     - A model fitted to the DC grid and compared on the same grid only shows its own fit
       residual.
     - Moderate
     - The model is fitted on the DC grid and compared with the transistors on the demod
       transient.
     - model bench (``python3 -m model``), row model_gain at tt, slow_cold and
       fast_hot in ``signoff run signoff/godquar.toml``. It compares the demodulated
       output of the model and of the transistors (core extracted) in both ranges
       and reads −0.06 to −0.07 %

2. Second review
----------------

A second reading of the plan raised two cases, both worked by hand. Each was run on
the channel as built, and each is kept as rows of the project's own configuration.
The figures below come from the schematic in `signoff run signoff/godquar.toml`.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Result
     - Covered by
   * - 10
     - In the hi range a full-scale carrier swings the node common-mode current at
       100 kHz. A CMFB loop too slow for it lets the lower node fall below the 0.5 V
       that the squaring devices need, and no DC or lo-range row would see it.
     - Serious
     - Did not hold. The trim current rises from about 0.78 uA at idle to at most
       1.03 uA at the hi grid corners (dcgrid, three corners), so the common-mode rise
       is about 0.25 uA a node rather than the 0.84 uA estimated. The CMFB loop
       crosses over at 430 to 580 kHz (stability, three corners). In hi-range demodulation the lower node stays at 670 mV or
       above, and the demodulated output is 148 to 248 mV over the corners.
     - demod at hi = 1 (function_hi, node_headroom_hi), every corner
   * - 11
     - On fast silicon at 0 C the common-mode rise grows with K, and mirror error
       between the load sources and the replica-forced core current takes the
       rest of a ±12 % trim authority, so the CMFB saturates and the nodes fall.
     - Serious
     - Handled by the load design. The PMOS sources carry 92 % of the node current
       and the trims idle near 0.78 uA, so the trims can both give and take back. At
       the hi grid corners at 0 C they carry at most 1.04 uA (fast silicon), and over
       30 mismatch samples their smallest current is 0.58 uA at mean − 3σ. The upper
       end of the trim range has not been swept in the channel.
     - dcgrid at temp = 0 (trim_range_cold), every corner, and mismatch (trim_floor),
       30 samples at tt

The figures of this table were taken before the load changes of findings 12 and 13
below. The same rows now read as given in the README.

3. Review of the channel in transistors
---------------------------------------

The channel in transistors was reviewed by reading its netlists, testbenches and
waveforms, with runs on the schematic at the locked corners and at the crossings.
Each finding below was mended or stated, and each is kept as a row. The figures in
the result column come from `signoff run signoff/godquar.toml` and
`signoff run signoff/godquar_crossings.toml`, with the core extracted from its
layout and the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Result
     - Covered by
   * - 10
     - At sf, 1.62 V, 0 C the DC grid shows 2.78 % (lo) and 2.89 % (hi) of
       linearity error, a jump of 11 mV at the two largest-product points with OUT
       at 1.387 V. The channel gain spreads from −25 % to +24 % over the corners.
     - Serious
     - The feedback-pair device of the amplifier left saturation there. The mirror
       and output devices were resized (80/18 and 11.5/1) and the amplifier
       recompensated, and linearity at that corner reads 0.16 % (lo) and 0.72 %
       (hi). The amplifier carries more than ±645 mV at 1.62 V at every corner
       and crossing. The gain spread (147.9 to 251.4 mV) follows K·R_L and is
       stated in the README.
     - dcgrid (linearity_lo, linearity_hi) at the six crossing corners, swing
       (swing rows) at 1.62 V at every corner and crossing
   * - 11
     - The loop-gain sweep started at 100 Hz, above a low dominant pole, so the
       margin of a valid loop at ff, 1.98 V, 70 C with high passives was refused.
     - Serious
     - The sweep starts at 0.1 Hz, and the margin measurement accepts a loop whose
       phase already falls at the first point while still refusing positive
       feedback. Both are tested in tests/test_figures.py.
     - stability (amp_phase_margin, cmfb_phase_margin) at fast_hot_high_rc and
       every other corner
   * - 12
     - With the input common mode 20 mV below VQ the CMFB trims cut off, and at
       50 mV below zero input gives 6.5 % of full scale at OUT. A range change with
       AC-coupled inputs leaves them about 20 mV below the new VQ for a millisecond.
     - Serious
     - The source bias takes a copy of one trim's current (trim centring), so the
       sources follow the core current and the trims stay near 1 uA over ±50 mV.
       Zero input stays within 0.7 mV and full scale within 7.2 mV of its nominal
       value over the window, and a range change settles in 18 to 22 us.
     - cmoffset (cm_zero_lo, cm_zero_hi, cm_fs_shift_lo, cm_fs_shift_hi),
       rangestep (rng_settle), mismatch (trim_floor), every corner and crossing
   * - 13
     - Each PMOS load source had 125 uS of gm against 14.7 uS for a squaring half,
       so 1 mV of threshold difference was 24.5 mV at X, and the sources gave about
       300 of the 456 nV/√Hz of noise.
     - Serious
     - The sources are pfet_01v8_lvt stacks degenerated by 17 kΩ of res_high_po,
       which cuts their gm to about 43 uS (8 mV at X for 1 mV). The noise is now
       396 nV/√Hz. The drop is limited by the hi-range node swing at ss, 1.62 V,
       0 C.
     - mismatch (offset), 30 samples, noise (stretch row), dcgrid
       (linearity_hi) at slow_cold
   * - 14
     - Range-change settling, the VCM window and input resistance and start-up
       were not stated. trim_floor was read at Y = +full scale. The amplifier
       p-wells were estimated as capacitors, and the core wiring was unknown.
     - Minor
     - Stated in the README. trim_floor is read at zero input with the input common
       mode 50 mV below VQ. The p-wells are the kit's pw2dn diodes. The drawn core
       adds 38 fF to A and 40 fF to B.
     - rangestep, mismatch (trim_floor), stability, godquar_core extraction

4. Review of the signed-off channel
-----------------------------------

The findings below come from runs of the signed-off channel at the ADC's real loads,
with its switched sampling capacitor, with more mismatch draws, and from a fresh
clone. The table gives each finding with the testbench or run that now covers it.
The figures after the fix come from ``signoff run signoff/godquar.toml`` and
``signoff run signoff/godquar_crossings.toml``, core extracted, unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With 0.3 pF on OUT the amplifier loop had 3.7 dB of gain margin at
       slow_cold, and with 5 pF 43.2° of phase margin at fast_hot, from the shelf
       of the nulling resistor's lead zero.
     - Serious
     - A 50 kΩ isolation resistor keeps the ADC load out of the loop, the output
       stage is class AB and the nulling resistor is 170 kΩ. The loop holds
       11.6 dB and 59.0° or more over 0.3 to 5 pF at every corner and crossing,
       and the bandwidth 463 kHz or more (design note 25).
     - stability with cload 0.3, 2 and 5 pF (amp_pm_load, amp_gm_load), every
       corner and crossing, and the gain-margin tests of the measurement package
   * - 16
     - A 2 pF capacitor reset to VDD and connected to OUT at VCM − full scale was
       8.7 mV off after 2 us at slow_cold, because the 7 uA class-A sinks slew it.
     - Serious
     - The output stage is class AB, with a translinear floating control between
       its gates and a copy of it on the mirror diode, and the mirror stacks are
       half the area (design note 26). The sample reads 0.20 mV or less at every
       corner and crossing, and settles to 0.4 mV within 1.83 us.
     - kickback (kickback), every corner and crossing
   * - 17
     - The offset row read −7.3 to +8.3 mV on its 30 samples, and other draws up to
       12.2 mV at fast_hot, because σ (2.4 to 3.5 mV) was close to its 3.3 mV
       budget.
     - Serious
     - The breakdown (design note 28) put the CMFB trims, the core and the load's
       degeneration resistors first. The trims, the core devices and the
       resistors now have twice to nine times the area. offset_120 reads −6.4 to
       +6.6 mV (σ 2.16 mV), the offset row −4.6 to +4.9 mV, and 30 samples at
       slow_cold and fast_hot −4.3 to +4.6 and −5.2 to +5.6 mV.
     - offset (offset_120, 120 samples at tt), mismatch (offset), and the offset
       runs of make datasheet at slow_cold and fast_hot
   * - 18
     - On a fresh clone with an empty HOME, ``make test`` and ``make model`` stopped
       for want of pytest and scipy, because only .ci/run built the virtual
       environment.
     - Serious
     - The Makefile builds .venv from requirements.txt on first use and runs every
       Python step from it, the testbenches' scripts among them. .ci/run installs
       the system packages and calls ``make test``.
     - the four README commands on a clean clone with an empty HOME and
       PATH=/usr/local/bin:/usr/bin:/bin, and .ci/run
   * - 19
     - The stretch noise row read 397 nV/√Hz against 150 and stood on no list.
     - Moderate
     - It stands in signoff/pending under the own key noise_stretch, with the
       analysis and three attempts in Godquar X-referred noise. 150 nV/√Hz would
       take about 6 times the core current even with a silent amplifier. The
       channel now reads 396 nV/√Hz.
     - noise (stretch row), signoff/pending as CI prints it
   * - 27
     - The attenuation from VDD to OUT − VCM fell to 1.6 dB in lo and −4.1 dB in hi
       near 3.2 MHz at slow_cold, and read 7.8 dB at 1 MHz at fast_hot.
     - Serious
     - With the peaking removed (finding 15) the least attenuation to 10 MHz is
       8.5 dB or more at every corner and crossing. 1 MHz reads 8.9 dB or more
       against 15 dB, so those rows stand in signoff/pending with eight attempts
       and the supply filter an integrator needs (Godquar supply ripple at 1 MHz,
       and the datasheet, section 4).
     - psrr (ripple_min_lo, ripple_min_hi, ripple_1m_lo, ripple_1m_hi), every
       corner and crossing

5. Review of the channel after the margins work
-----------------------------------------------

The findings below come from runs of the channel after the margins work with the
electrode's common mode apart from Y's, a range change with an overloading carrier,
the largest ADC load that the datasheet stated, and from a reading of the records.
The table gives each finding with the testbench or run that now covers it. The
figures after the fix come from ``signoff run signoff/godquar.toml`` and ``signoff
run signoff/godquar_crossings.toml``, core extracted, unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - With 50 Hz of common mode on X alone through the recommended network, the
       demodulated output stepped by 5.9 % of full scale at sf, 1.62 V, 0 C, and the
       nodes swung from 0.30 to 1.27 V every carrier cycle. The CMFB amplifier slewed
       on its 77 pF at twice the carrier, and the start-up clamp deepened the state.
     - Serious
     - A 20 pF capacitor on the centre tap returns the twice-carrier current through
       the string halves, and the CMFB amplifier senses A and B against VCM with a
       pair for each node, on 2 uA that never slews (design note 36). The electrode
       rows read at most 0.40 % (lo) and 0.88 % (hi) of full scale, no step moves
       the output by 4 mV, the nodes' common mode moves by at most 52 mV, and the
       clamp's drive stays 0.33 V under its threshold.
     - electrode (electrode_cm_lo, electrode_cm_hi, electrode_step_lo,
       electrode_step_hi), demod (node_cm_lo, node_cm_hi, clamp_off_lo,
       clamp_off_hi), every corner and crossing
   * - 30
     - The load's comment placed the 77 pF MIM over the load sources, which the
       kit's capm.10 forbids and no deck of the sign-off catches.
     - Moderate
     - The 77 pF MIM is gone. The load's only MIM is 20 pF on the centre tap, and its
       comment places it beside the sources. The kit's capm rules stay to be run as
       the project's own check once the load is drawn.
     - the load's own analog configuration, once the load is drawn (not yet built)
   * - 31
     - The 1 MHz supply rows read 6.6 to 8.0 dB against 15 dB, and the datasheet's
       remedy, 2.7 nF, is about 1.35 mm² of MIM, nine times the channel.
     - Moderate
     - The missed rows keep their limit, stand in signoff/pending and carry
       out_of_reach with three attempts. With the load of note 36 the hi range meets
       15 dB at the locked corners. The datasheet states the filter as a requirement
       on the chip's supply, with at least 7 dB of rejection at 1 MHz.
     - psrr (ripple_1m_lo, ripple_1m_hi), every corner and crossing
   * - 32
     - With X at the hi full scale, lo overloaded two times, the range change to hi
       took 355 us at tt and 1,675 us at sf, 1.62 V, 0 C against 50 us.
     - Serious
     - The load of note 36 keeps the nodes out of that state. Both changes now settle
       in 5.6 to 11.4 us at every corner, judged on a half-period mean of the error
       against the new range's steady state in windows that begin after the change
       (design note 37).
     - rangestep (rng_settle_overload at X = 0.2 V, and rng_settle), every corner
       and crossing
   * - 33
     - At 5 pF on OUT the bandwidth read 368 kHz at slow_cold and a 2 us acquisition
       of 5 pF left 0.49 to 1.97 mV, because the isolation resistor and the load
       form a pole outside the loop.
     - Moderate
     - No isolation resistor from 25 to 50 kΩ holds the acquisition at 5 pF without
       losing amplifier margin (design note 38). Bandwidth and acquisition are
       stated to 2.5 pF, where they read at least 426 kHz and at most 0.16 mV, and
       0.3 to 5 pF stays for stability.
     - bandwidth (bandwidth_load at 2.5 pF), kickback (kickback_load at 2.5 pF),
       stability (amp_pm_load, amp_gm_load at 0.3 to 5 pF), every corner and
       crossing

6. Power-down, control pins and start-up
----------------------------------------

Findings 20 and 23 come from the review of the plan for power-down, findings 26 and
28 from the second review of the signed-off channel, and the last finding from the
power-down work itself. The table gives each finding with the testbench or run that
now covers it. The figures after the fix come from ``signoff run
signoff/godquar.toml`` and ``signoff run signoff/godquar_crossings.toml``, core
extracted, unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A bias block that stops sinking IREF in power-down leaves the pin to the
       reference, which charges it to its rail, and the same net drives the
       uncascoded auxiliary sink, which would then draw tens of microamperes.
     - Serious
     - The reference diode keeps sinking IREF in power-down, with its cascode
       bypassed, so the pin sits just below its running voltage. Every sink that
       is off in power-down hangs on a gate line that a switch holds at VSS, the
       auxiliary sink among them. The keeper's sink stays on the pin. The supply
       in power-down is at most 0.48 uA at tt and 0.66 uA at any corner.
     - powerdown (pd_supply_tt, pd_supply, pd_iref), every corner and crossing,
       and the planted fault of an auxiliary sink left on the pin
   * - 23
     - A keeper that ignores RNG cannot sit within 30 mV of both ranges' VQ, and one
       30 mV off leaves the inputs up to 64 mV from the new VQ at wake-up after a
       range change.
     - Serious
     - The keeper is a copy of the replica at a tenth of its current, with its own
       VG diode switched by RNG, fed from a sink of the always-on reference
       (design note 41). It holds VQ within 6.4 mV of the running VQ of the
       same range. Through the network it moves VQ to a new range with about 5 ms,
       and the wake-up after a range change settles within 33.0 us
       (design note 46).
     - powerdown (pd_vq_lo, pd_vq_hi, wake_rng_lo, wake_rng_hi), every corner and
       crossing
   * - 26
     - Through the recommended network the output settled 4.2 to 5.0 ms after power-up
       and looked like data for most of that time, because the coupling capacitors
       charged from VQ through 1 MΩ.
     - Serious
     - A precharge drives the common mode of each input pair to VQ with up to 10 uA a
       pin for 342 to 610 us, leaving the signal untouched (design note
       40). The output settles 181 to 297 us after the ramp,
       against 2.9 to 3.6 ms on the channel of a452ecc by the same testbench. The
       datasheet states data valid 1 ms after power-up.
     - startnet (startnet_lo, startnet_hi), every corner and crossing
   * - 28
     - RNG was decoded at two thresholds, so OUT read neither range at some levels
       and the supply reached 88 uA near 1 V, and an open pin had no default.
     - Moderate
     - RNG and PD each pass through one Schmitt trigger, whose output drives every
       switch of its function, with a 1.5 MΩ pull-down. Over a slow sweep the supply
       stays at or below 50.2 uA and OUT within 0.1 % of full scale of
       one of its values. The same sweep of RNG on the channel of a452ecc read up to
       89.0 uA (fast_hot).
     - ctlpins (rng_pin_supply, rng_pin_output, pd_pin_supply, pd_pin_output),
       every corner and crossing
   * - own
     - The stability testbench drove the inputs about an ideal copy of VQ, through
       which the CMFB loop's own movement of VG returned to the inputs. Behind the
       input network the CMFB margin was 44.8° at tt and 41.1° at slow_cold.
     - Serious
     - The testbench filters its copy of VQ as the network does, and the CMFB
       pairs' source resistors went from 800 kΩ to 1.6 MΩ (design note 44). The
       margin is at least 53.4°.
     - stability (cmfb_phase_margin), every corner and crossing
   * - own
     - At ff, 1.62 V, 0 C, high passives, a starved CMFB sense sink lifted the
       nodes' common mode 70 mV and linearity_hi read 2.73 %.
     - Serious
     - lvt sense devices and wider trims give 1.56 % (note 47).
     - dcgrid, fast_cold_low_vdd_high_rc
