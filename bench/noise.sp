* Godquar noise testbench
* ============================================================================
* noise.sp   X-referred noise at 50 kHz, lo range
* ============================================================================
* Estimated from .noise at the operating point with Y at +full scale DC.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=1  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
noise v(out,vcm) vx lin 3 49k 51k
setplot noise1
let vn_x_nv = inoise_spectrum[1]*1e9
print vn_x_nv
.endc
.end
