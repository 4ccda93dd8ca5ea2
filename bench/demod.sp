* Godquar demodulation testbench
* ============================================================================
* demod.sp   full-scale in-phase X and Y, demodulated mean
* ============================================================================
* The leaf cells are included for a configuration that lists only some of
* them (the drawn core's). signoff drops the deck's copy of every cell that it
* supplies itself.
.include ../cells/godquar.spice
.include ../cells/godquar_core.spice
.include ../cells/godquar_replica.spice
.include ../cells/godquar_load.spice
.include ../cells/godquar_amp.spice
.include ../cells/godquar_bias.spice
.include ../cells/godquar_ctl.spice
.include ../cells/godquar_pre.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  yamp=0.2  fsig=50k
.param xamp={0.1*(1+hi)}

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- 4 whole periods after 2 to settle --------------------------------------
.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(xdut.a) v(xdut.b) v(xdut.cmg)
tran 20n 120u
wrdata demod.txt v(out) v(vcm) v(xdut.a) v(xdut.b) v(xdut.cmg)
.endc
.end
