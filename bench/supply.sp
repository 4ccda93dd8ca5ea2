* Godquar supply current testbench
* ============================================================================
* supply.sp   idle VDD current from a transient
* ============================================================================
* IREF is fed from ground, so its 1 uA is not in the VDD current. The current
* is taken from a transient because a failed operating point falls back to one.
.include ../cells/godquar.spice
.include drive.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  xamp=0  yamp=0  fsig=50k

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

.control
tran 20n 40u
meas tran idd_avg avg i(vdd) from=20u to=40u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
