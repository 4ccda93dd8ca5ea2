* Godquar carrier harmonics testbench
* ============================================================================
* harmonics.sp   demodulated mean with X at odd multiples of the carrier
* ============================================================================
* Y is a full-scale carrier and X a lo-range full-scale sine at 1, 3, 5 and 7
* times its frequency. Both sines start at zero phase, so the odd harmonics
* of a square-wave carrier would demodulate in phase.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  xamp=0.1  yamp=0.2  fsig=50k
.param xharmonic=1

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- 4 whole carrier periods after 40 us, for each multiple -----------------
.control
set wr_vecnames
set wr_singlescale
foreach multiple 1 3 5 7
  alterparam xharmonic=$multiple
  reset
  save v(out) v(vcm)
  tran 5n 120u 0 5n
  wrdata harmonic_{$multiple}.txt v(out) v(vcm)
end
.endc
.end
