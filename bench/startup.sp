* Godquar start-up testbench
* ============================================================================
* startup.sp   10 us supply ramp with full-scale X and Y
* ============================================================================
* The settled output is the operating point at full supply. OUT must reach it
* within 1 % of full scale (4 mV) after the ramp.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0.1  ydc=0.2  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      dc {vdd}  pwl(0 0 10u {vdd})
iref     0      iref   dc 1u     pwl(0 0 10u 1u)
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale
op
wrdata settled.txt v(out) v(vcm)
save v(out) v(vcm)
tran 20n 150u
wrdata startup.txt v(out) v(vcm)
.endc
.end
