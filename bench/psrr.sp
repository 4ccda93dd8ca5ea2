* Godquar supply rejection testbench
* ============================================================================
* psrr.sp   X and VDD to OUT responses, Y at full scale
* ============================================================================
* Each range takes two AC runs at one operating point, the first from X and
* the second from VDD. Only the channel's VDD carries the ripple. RNG and VCM
* come from their own quiet sources.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=1  xamp=0  yamp=0  fsig=50k
.param vddac=0

vdd      vdd    0      dc {vdd} ac {vddac}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale
let ranges = 2
let index = 0
while index < ranges
  if index = 0
    alterparam hi=0
    set range = lo
  end
  if index = 1
    alterparam hi=1
    set range = hi
  end

* ---- from X ----------------------------------------------------------------
  alterparam xac=1
  alterparam vddac=0
  reset
  save v(out) v(vcm)
  ac dec 20 1 10Meg
  let real_x = real(v(out) - v(vcm))
  let imag_x = imag(v(out) - v(vcm))
  set from_x = $curplot

* ---- from VDD --------------------------------------------------------------
  alterparam xac=0
  alterparam vddac=1
  reset
  save v(out) v(vcm)
  ac dec 20 1 10Meg
  let real_x = {$from_x}.real_x
  let imag_x = {$from_x}.imag_x
  let real_vdd = real(v(out) - v(vcm))
  let imag_vdd = imag(v(out) - v(vcm))
  wrdata psrr_{$range}.txt real_x imag_x real_vdd imag_vdd
  let index = index + 1
end
.endc
.end
