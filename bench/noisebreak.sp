* Godquar noise breakdown testbench
* ============================================================================
* noisebreak.sp   noise of each device at 50 kHz, lo range
* ============================================================================
* The operating point is that of noise.sp. A summary at every point makes
* ngspice keep the output noise of each device, written whole to an ASCII raw
* file for the grouping by block.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0.2  xac=1  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
noise v(out,vcm) vx lin 3 49k 51k 1
setplot noise1
set filetype=ascii
write noisebreak.raw
.endc
.end
