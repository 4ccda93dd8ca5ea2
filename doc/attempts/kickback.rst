Godquar sampling kickback
=========================

The own row kickback holds the sample at the end of a 2 us acquisition within
0.4 mV (0.1 % of full scale) of OUT's resting value. The kickback testbench puts
0.2 pF of wiring on OUT and connects a 2 pF capacitor, reset to VSS or to VDD for
18 us, every 20 us, with OUT at VCM ± 400 mV in the lo range. The figure is the
largest difference over the four cases and over every acquisition from the third.
The row is listed in signoff/pending, because no attempt below meets it at every
corner.

1. Cause
--------

The failing case is OUT at VCM − full scale with the capacitor reset to VDD. Charge
sharing lifts OUT by about 1.14 V, the output pfet turns off, and only the 7 uA
class-A sinks pull OUT back, for about 0.37 us. While the pfet is off, D2 rises by
up to 0.28 V, and the first stage brings it back only at its linear rate of about
0.5 V/us. The sinks keep pulling meanwhile, so OUT undershoots by about 100 mV and
rings at the loop's crossover of about 0.8 MHz. At fast_hot that ringing is still
1 mV at the end of the acquisition. A capacitor reset to VSS is answered by the
pfet, which can source far more than 7 uA, and settles within 0.03 mV at tt.

2. Attempts
-----------

Each attempt was simulated with ``signoff sim signoff/godquar.toml kickback
--corner tt,slow_cold,fast_hot -j 3`` (core extracted, other blocks on their
schematics). The table below gives the figure at each corner in mV.

.. list-table::
   :header-rows: 1

   * - Output stage
     - tt
     - slow_cold
     - fast_hot
   * - Class A, 7 uA sinks, OUT on the amplifier (before)
     - 2.690
     - 9.002
     - 0.374
   * - 1. 50 kΩ isolation resistor, 245 kΩ nulling resistor, class A
     - 3.847
     - 8.944
     - 0.509
   * - 2. Boost nfet (4/2) with its gate coupled from D2 through 0.4 pF and held at NBIAS through 3 MΩ, five sinks
     - 1.667
     - 1.310
     - 2.310
   * - 3. Boost nfet_01v8_lvt (10/0.5) with its gate coupled from D2 through 0.4 pF and held at VSS through 3 MΩ
     - 0.686
     - 0.884
     - 0.633
   * - 4. Boost nfet_01v8_lvt (4/0.5) driven by a 1/10 copy of the output pfet against 0.25 uA, no diode at BG
     - 1.123
     - 0.474
     - 1.341
   * - 5. As 4, with a diode at BG to limit its swing
     - 0.519
     - 0.383
     - 1.109
   * - 6. As 5, with an lvt pfet from D2 to VSS (gate at D1) that clamps the rise of D2
     - 0.157
     - 0.387
     - 1.734
   * - 7. As 5, with an nfet_01v8 boost 60 times the BG diode (kept)
     - 0.721
     - 0.388
     - 1.026

Attempt 2 held its boost device at 2 uA, so every case that drove BG low lost that
current, and its 3 MΩ, 0.47 pF corner near 110 kHz settled within the acquisition
window. The VSS cases then read 0.4 to 1 mV as well. Attempt 3 held the boost device
off at rest, but the lossy 0.4 pF branch on D2 still left a tail. Attempts 4 to 7
sense the output pfet's current and leave the loop untouched in operation. They
remove the slewing at tt and slow_cold, but the undershoot and ringing of section 1
remain at fast_hot. Attempt 6 kept D2 from rising far, which cut the undershoot at tt
but slowed the pull-down at fast_hot. Attempt 7 is kept, because its boost current
follows its reference diode over corners. With it the crossing corners read 0.98 to
5.49 mV, the worst at fast_hot_high_rc (``signoff sim signoff/godquar_crossings.toml
kickback -j 4``).

3. What remains
---------------

The acquisition time that meets the row at fast_hot and at the crossing corners was
not measured, because the testbench holds the capacitor on OUT for 2 us only. A fix
within 2 us needs an output stage that holds D2 near its rest while it sinks, such
as a class-AB stage with a floating bias between the two output gates, which would
cost about 2 uA more supply and a new compensation. It was not built.
