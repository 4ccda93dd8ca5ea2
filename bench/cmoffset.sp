* Godquar input common-mode testbench
* ============================================================================
* cmoffset.sp   output against input common-mode offset from VQ
* ============================================================================
* The common mode of X and Y is swept through -50, 0 and +50 mV about VQ,
* with zero input and with X and Y at +full scale DC, in both ranges.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  xamp=0  yamp=0  fsig=50k  cmoffset=0

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
set wr_vecnames
set wr_singlescale
let conditions = 4
let index = 0
while index < conditions
  if index = 0
    alterparam hi=0
    alterparam xdc=0
    alterparam ydc=0
    set condition = zero_lo
  end
  if index = 1
    alterparam hi=0
    alterparam xdc=0.1
    alterparam ydc=0.2
    set condition = full_lo
  end
  if index = 2
    alterparam hi=1
    alterparam xdc=0
    alterparam ydc=0
    set condition = zero_hi
  end
  if index = 3
    alterparam hi=1
    alterparam xdc=0.2
    alterparam ydc=0.2
    set condition = full_hi
  end
  reset
  save v(vqb) v(vqc) v(out) v(vcm)
  dc vcmoff -0.05 0.05 0.05
  let common_mode = v(vqc) - v(vqb)
  wrdata cm_{$condition}.txt common_mode v(out) v(vcm)
  let index = index + 1
end
.endc
.end
