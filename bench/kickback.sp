* Godquar sampling kickback testbench
* ============================================================================
* kickback.sp   ADC sampling capacitor connected to OUT from either rail
* ============================================================================
* OUT carries only its 0.2 pF of wiring until a sampling capacitor (csample,
* 2 pF), reset to VSS or VDD, is connected for 2 us of every 20 us. X is held
* at +-full scale with Y at +full scale in the lo range, so OUT rests at
* VCM +- 400 mV.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0.1  ydc=0.2  xac=0  xamp=0  yamp=0  fsig=50k
.param cload=0.2p  csample=2p  rail=0

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- sampling capacitor and switches ---------------------------------------
* 300 Ohm stands for a CMOS sampling switch sized for 2 pF. Its 0.6 ns
* time constant leaves all of the settling to the amplifier. The reset switch
* opens 2 ns before the capacitor is connected and closes 2 ns after, so the
* switches never overlap.
.model sampler sw vt=0.5 vh=0 ron=300 roff=1e12
vrail    rail   0      {rail*vdd}
vreset   reset  0      pulse(1 0 17.998u 1n 1n 2.003u 20u)
vacquire acquire 0     pulse(0 1 18u 1n 1n 1.999u 20u)
sreset   sample rail   reset   0  sampler
sacquire out    sample acquire 0  sampler
csample  sample 0      {csample}

* ---- six acquisitions, each case from its operating point ------------------
* OUT still moves by up to 13 mV/us when the switch opens, so the sample
* depends on the step bound. From 10 ns to 5 ns it moved by 0.01 mV at
* slow_cold and 0.07 mV at fast_hot, and 2 ns read between the two.
.control
set wr_vecnames
set wr_singlescale

alterparam xdc=0.1
alterparam rail=0
reset
save v(out) v(acquire)
tran 10n 121u 0 10n
wrdata kickback_high_vss.txt v(out) v(acquire)

alterparam rail=1
reset
save v(out) v(acquire)
tran 10n 121u 0 10n
wrdata kickback_high_vdd.txt v(out) v(acquire)

alterparam xdc=-0.1
alterparam rail=0
reset
save v(out) v(acquire)
tran 10n 121u 0 10n
wrdata kickback_low_vss.txt v(out) v(acquire)

alterparam rail=1
reset
save v(out) v(acquire)
tran 10n 121u 0 10n
wrdata kickback_low_vdd.txt v(out) v(acquire)
rusage time
.endc
.end
