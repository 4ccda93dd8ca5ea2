* Godquar output swing testbench
* ============================================================================
* swing.sp   amplifier transfer beyond full scale in both ranges
* ============================================================================
* X is swept to 2.5 times full scale at Y = +full scale, so OUT passes
* +-500 mV about VCM at every corner. OUT - VCM is later fitted against the
* tap difference that the amplifier senses, which leaves the core's own
* curvature out of the figure.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale

* ---- lo range, sensing A and B ---------------------------------------------
alterparam hi=0
reset
save v(out) v(vcm) v(xdut.a) v(xdut.b)
dc vx -0.25 0.25 0.005
let sensed = 2*(v(xdut.b) - v(xdut.a))
wrdata swing_lo.txt v(out) v(vcm) sensed

* ---- hi range, sensing HA and HB -------------------------------------------
alterparam hi=1
reset
save v(out) v(vcm) v(xdut.ha) v(xdut.hb)
dc vx -0.5 0.5 0.01
let sensed = 2*(v(xdut.hb) - v(xdut.ha))
wrdata swing_hi.txt v(out) v(vcm) sensed
.endc
.end
