* Godquar electrode common-mode testbench
* ============================================================================
* electrode.sp   X common mode apart from Y's, through the input network
* ============================================================================
* Every input is AC-coupled through 1 nF and biased from VQ through 1 MOhm.
* The electrode adds a common mode to X only, while Y's stays at VQ. Four
* runs, each from its operating point: no common mode, one 50 Hz period that
* reaches +-50 mV at the pins, and a 50 mV step down and up at the pins.
* The run with no common mode is the reference of the other three, which
* start exactly like it.
.include ../cells/godquar.spice

.param vdd=1.8  hi=0  yamp=0.2  fsig=50k
.param xamp={0.1*(1+hi)}
.param cmpins=50m  cmfreq=50
.param cmsine=0  cmstep=0

* The network's high-pass at 50 Hz passes 0.302 of the source, 72.4 degrees
* ahead. The source starts 72.4 degrees late, so the pins start at zero and
* follow a plain sine with no decaying term.
.param cmgain=0.3024  cmlead=72.41
* The step waits 100 us for the channel to settle from its operating point,
* and the record runs 3 ms past it, for the pins to decay to 2.5 mV.
.param stepat=100u

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- references ------------------------------------------------------------
vcmsrc   vcms   0      0.9
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      {hi*vdd}
rrng     rngs   rng    10k
vpd      pd     0      0

* ---- electrode common mode, on X only ----------------------------------------
vcmx     cmx    0      dc 0  sin(0 {cmsine*cmpins/cmgain} {cmfreq} 0 0 {-cmlead})
vstep    cms    cmx    dc 0  pwl(0 0 {stepat} 0 {stepat+1n} {cmstep*cmpins})

* ---- in-phase carriers ---------------------------------------------------------
vxp      xps    cms    sin(0 {xamp/2} {fsig})
vxn      xns    cms    sin(0 {-xamp/2} {fsig})
vyp      yps    0      sin(0 {yamp/2} {fsig})
vyn      yns    0      sin(0 {-yamp/2} {fsig})

* ---- coupling and bias network ---------------------------------------------
rxp      xps    xpc    10k
rxn      xns    xnc    10k
ryp      yps    ypc    10k
ryn      yns    ync    10k
ccxp     xpc    xp     1n
ccxn     xnc    xn     1n
ccyp     ypc    yp     1n
ccyn     ync    yn     1n
rbxp     vq     xp     1meg
rbxn     vq     xn     1meg
rbyp     vq     yp     1meg
rbyn     vq     yn     1meg

* ---- ADC sampling capacitor ------------------------------------------------
cadc     out    0      2p

.control
set wr_vecnames
set wr_singlescale

save v(out) v(vcm)
tran 200n 200u 0 200n
wrdata quiet.txt v(out) v(vcm)

alterparam cmsine=1
reset
save v(out) v(vcm) v(vq) v(xp) v(xn) v(xdut.a) v(xdut.b)
tran 200n 20m 0 200n
wrdata sine.txt v(out) v(vcm) v(vq) v(xp) v(xn) v(xdut.a) v(xdut.b)

alterparam cmsine=0
alterparam cmstep=-1
reset
save v(out) v(vcm) v(vq) v(xp) v(xn)
tran 200n 3.1m 0 200n
wrdata step_down.txt v(out) v(vcm) v(vq) v(xp) v(xn)

alterparam cmstep=1
reset
save v(out) v(vcm) v(vq) v(xp) v(xn)
tran 200n 3.1m 0 200n
wrdata step_up.txt v(out) v(vcm) v(vq) v(xp) v(xn)
rusage time
.endc
.end
