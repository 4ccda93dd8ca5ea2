* Godquar mismatch testbench
* ============================================================================
* mismatch.sp   offset and carrier feedthrough of one mismatch sample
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
alterparam hi=0
alterparam ydc=0.2
alterparam yamp=0
reset
save v(xd) v(out) v(vcm) @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id] @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
dc vx -0.02 0.02 0.005
let trim_a = @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id]
let trim_b = @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
wrdata offset.txt v(xd) v(out) v(vcm) trim_a trim_b

* ---- lo range trim floor, zero input, common mode 50 mV below VQ ------------
alterparam ydc=0
alterparam cmoffset=-0.05
reset
save @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id] @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
op
let trim_a = @m.xdut.xload.xta.msky130_fd_pr__pfet_01v8[id]
let trim_b = @m.xdut.xload.xtb.msky130_fd_pr__pfet_01v8[id]
wrdata floor.txt trim_a trim_b

* ---- hi range feedthrough, X at zero ---------------------------------------
alterparam cmoffset=0
alterparam hi=1
alterparam ydc=0
alterparam yamp=0.2
reset
save v(out) v(vcm)
tran 20n 60u
wrdata feedthrough.txt v(out) v(vcm)
.endc
.end
