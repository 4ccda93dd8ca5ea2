* Godquar small-signal bandwidth testbench
* ============================================================================
* bandwidth.sp   X to OUT response, Y at full scale
* ============================================================================
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=1  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale

* ---- lo range --------------------------------------------------------------
alterparam hi=0
reset
ac dec 20 1k 100Meg
let real_out = real(v(out) - v(vcm))
let imag_out = imag(v(out) - v(vcm))
wrdata ac_lo.txt real_out imag_out

* ---- hi range --------------------------------------------------------------
alterparam hi=1
reset
ac dec 20 1k 100Meg
let real_out = real(v(out) - v(vcm))
let imag_out = imag(v(out) - v(vcm))
wrdata ac_hi.txt real_out imag_out
.endc
.end
