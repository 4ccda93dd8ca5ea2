* Godquar control pin testbench
* ============================================================================
* ctlpins.sp   slow sweeps of RNG and PD, full-scale DC inputs
* ============================================================================
* Each pin rises from 0 to VDD in 2 ms and falls back in 2 ms, so the
* output and the supply current follow the pin level as at DC, and the
* input stages' hysteresis shows. RNG is swept with PD low, then PD with
* RNG low. A DC sweep cannot show the hysteresis here, because ngspice
* solves each point of one afresh in signoff's compatibility mode.
.include ../cells/godquar.spice

.param vdd=1.8  hi=0  xdc=0.1  ydc=0.2  xac=0  xamp=0  yamp=0  fsig=50k
.param ramp=2m  sweeprng=1

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- pins ------------------------------------------------------------------
vcmsrc   vcms   0      0.9
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      pwl(0 0 {ramp} {sweeprng*vdd} {2*ramp} 0)
rrng     rngs   rng    10k
vpdsrc   pds    0      pwl(0 0 {ramp} {(1-sweeprng)*vdd} {2*ramp} 0)
rpd      pds    pd     10k

* ---- X and Y about VQ ------------------------------------------------------
eqbuf    vqb    0      vq     0      1
vx       xd     0      dc {xdc}
vy       yd     0      dc {ydc}
exp      xps    vqb    xd     0      0.5
exn      xns    vqb    xd     0     -0.5
eyp      yps    vqb    yd     0      0.5
eyn      yns    vqb    yd     0     -0.5
rxp      xps    xp     10k
rxn      xns    xn     10k
ryp      yps    yp     10k
ryn      yns    yn     10k
cadc     out    0      2p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(rng) v(pd) i(vdd)
tran 500n 4m 0 1u
wrdata rng_sweep.txt v(out) v(vcm) v(rng) v(pd) i(vdd)

alterparam sweeprng=0
reset
save v(out) v(vcm) v(rng) v(pd) i(vdd)
tran 500n 4m 0 1u
wrdata pd_sweep.txt v(out) v(vcm) v(rng) v(pd) i(vdd)
rusage time
.endc
.end
