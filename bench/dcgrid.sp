* Godquar DC transfer grid testbench
* ============================================================================
* dcgrid.sp   11 by 11 full-scale DC grid in both ranges
* ============================================================================
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale

* ---- lo range --------------------------------------------------------------
alterparam hi=0
reset
save v(xd) v(yd) v(out) v(vcm) @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id] @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
dc vx -0.1 0.1 0.02 vy -0.2 0.2 0.04
let trim_a = @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id]
let trim_b = @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
wrdata grid_lo.txt v(xd) v(yd) v(out) v(vcm) trim_a trim_b

* ---- hi range --------------------------------------------------------------
alterparam hi=1
reset
save v(xd) v(yd) v(out) v(vcm) @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id] @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
dc vx -0.2 0.2 0.04 vy -0.2 0.2 0.04
let trim_a = @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id]
let trim_b = @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
wrdata grid_hi.txt v(xd) v(yd) v(out) v(vcm) trim_a trim_b
.endc
.end
