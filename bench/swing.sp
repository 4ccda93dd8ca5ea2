* Godquar output swing testbench
* ============================================================================
* swing.sp   amplifier transfer beyond full scale in both ranges
* ============================================================================
* OUT - VCM is fitted against the tap difference that the amplifier senses,
* so the core's own curvature is left out. Only points within +-500 mV of VCM
* enter the fit, and a fit over fewer than 20 of them prints nothing. The
* swing is printed as the largest excursion above and below VCM.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng iref vcm out   godquar

.control
let window = 0.5
let fewest = 20

* ---- lo range --------------------------------------------------------------
alterparam hi=0
reset
save v(out) v(vcm) v(xdut.a) v(xdut.b)
dc vx -0.25 0.25 0.005
let sensed = 2*(v(xdut.b) - v(xdut.a))
let output = v(out) - v(vcm)
let inside = abs(output) le window
let count = mean(inside)*length(inside)
if count >= fewest
  let sensed_mean = mean(inside*sensed)/mean(inside)
  let output_mean = mean(inside*output)/mean(inside)
  let covariance = mean(inside*(sensed - sensed_mean)*(output - output_mean))
  let variance = mean(inside*(sensed - sensed_mean)^2)
  let slope = covariance/variance
  let residual = inside*(output - output_mean - slope*(sensed - sensed_mean))
  let swing_lo_dev_mv = 1e3*vecmax(abs(residual))
  let swing_lo_gain = slope
  let swing_lo_up_mv = 1e3*vecmax(output)
  let swing_lo_down_mv = -1e3*vecmin(output)
  print swing_lo_dev_mv
  print swing_lo_gain
  print swing_lo_up_mv
  print swing_lo_down_mv
else
  echo "swing: lo range fit has too few points"
end

* ---- hi range --------------------------------------------------------------
alterparam hi=1
reset
save v(out) v(vcm) v(xdut.ha) v(xdut.hb)
dc vx -0.5 0.5 0.01
let sensed = 2*(v(xdut.hb) - v(xdut.ha))
let output = v(out) - v(vcm)
let inside = abs(output) le window
let count = mean(inside)*length(inside)
if count >= fewest
  let sensed_mean = mean(inside*sensed)/mean(inside)
  let output_mean = mean(inside*output)/mean(inside)
  let covariance = mean(inside*(sensed - sensed_mean)*(output - output_mean))
  let variance = mean(inside*(sensed - sensed_mean)^2)
  let slope = covariance/variance
  let residual = inside*(output - output_mean - slope*(sensed - sensed_mean))
  let swing_hi_dev_mv = 1e3*vecmax(abs(residual))
  let swing_hi_gain = slope
  let swing_hi_up_mv = 1e3*vecmax(output)
  let swing_hi_down_mv = -1e3*vecmin(output)
  print swing_hi_dev_mv
  print swing_hi_gain
  print swing_hi_up_mv
  print swing_hi_down_mv
else
  echo "swing: hi range fit has too few points"
end
.endc
.end
