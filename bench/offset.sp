* Godquar offset testbench
* ============================================================================
* offset.sp   lo-range offset of one mismatch sample
* ============================================================================
* signoff draws the sample. The deck sets no seed of its own.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale

* ---- lo range offset, Y at +full scale -------------------------------------
save v(xd) v(out) v(vcm)
dc vx -0.02 0.02 0.005
wrdata offset.txt v(xd) v(out) v(vcm)
.endc
.end
