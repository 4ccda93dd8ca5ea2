* Godquar model fit, transistor runs
* ============================================================================
* channel.sp   DC grid, operating point, bandwidth and demodulation
* ============================================================================
* The model bench writes the corner's models and cells in front of this
* deck, and @ROOT@ stands for the project's root.
.include @ROOT@/cells/godquar.spice
.include @ROOT@/bench/drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale

* ---- lo range ---------------------------------------------------------------
alterparam hi=0
alterparam ydc=0
reset
save all
op
let vth_triode = @m.xdut.xrep.xn2d.msky130_fd_pr__nfet_01v8[vth]
let vth_square = @m.xdut.xrep.xn1b.msky130_fd_pr__nfet_01v8[vth]
let id_square = @m.xdut.xrep.xn1a.msky130_fd_pr__nfet_01v8[id]
let idd = -i(vdd)
wrdata op_lo.txt v(vq) v(xdut.vg) v(xdut.xrep.qs) v(iref) vth_triode vth_square id_square idd

save v(xd) v(yd) v(out) v(vcm)
dc vx -0.1 0.1 0.02 vy -0.2 0.2 0.04
wrdata grid_lo.txt v(xd) v(yd) v(out) v(vcm)

alterparam ydc=0.2
alterparam xac=1
reset
ac dec 20 1k 100Meg
let real_out = real(v(out) - v(vcm))
let imag_out = imag(v(out) - v(vcm))
wrdata ac_lo.txt real_out imag_out

alterparam ydc=0
alterparam xac=0
alterparam xamp=0.1
alterparam yamp=0.2
reset
save v(out) v(vcm)
tran 20n 120u
wrdata demod_lo.txt v(out) v(vcm)

* ---- hi range ---------------------------------------------------------------
alterparam hi=1
alterparam xamp=0
alterparam yamp=0
reset
save all
op
let vth_triode = @m.xdut.xrep.xn2d.msky130_fd_pr__nfet_01v8[vth]
let vth_square = @m.xdut.xrep.xn1b.msky130_fd_pr__nfet_01v8[vth]
let id_square = @m.xdut.xrep.xn1a.msky130_fd_pr__nfet_01v8[id]
let idd = -i(vdd)
wrdata op_hi.txt v(vq) v(xdut.vg) v(xdut.xrep.qs) v(iref) vth_triode vth_square id_square idd

save v(xd) v(yd) v(out) v(vcm)
dc vx -0.2 0.2 0.04 vy -0.2 0.2 0.04
wrdata grid_hi.txt v(xd) v(yd) v(out) v(vcm)

alterparam ydc=0.2
alterparam xac=1
reset
ac dec 20 1k 100Meg
let real_out = real(v(out) - v(vcm))
let imag_out = imag(v(out) - v(vcm))
wrdata ac_hi.txt real_out imag_out

alterparam ydc=0
alterparam xac=0
alterparam xamp=0.2
alterparam yamp=0.2
reset
save v(out) v(vcm)
tran 20n 120u
wrdata demod_hi.txt v(out) v(vcm)

* ---- power-down ------------------------------------------------------------
alterparam xamp=0
alterparam yamp=0
alterparam pdon=1
reset
save v(out) v(vcm) i(vdd)
tran 1u 200u
wrdata pd.txt v(out) v(vcm) i(vdd)
.endc
.end
