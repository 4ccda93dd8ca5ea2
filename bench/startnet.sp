* Godquar start-up testbench through the input network
* ============================================================================
* startnet.sp   10 us supply ramp, AC-coupled inputs starting empty
* ============================================================================
* Every input is AC-coupled through 1 nF and biased from VQ through 1 MOhm,
* and every capacitor starts at 0 V. X and Y are full-scale in-phase
* carriers. The record runs 2 ms, and its last carrier period is the
* settled output. The precharge's enable is saved for its duration.
.include ../cells/godquar.spice

.param vdd=1.8  hi=0  yamp=0.2  fsig=50k
.param xamp={0.1*(1+hi)}

vdd      vdd    0      dc {vdd}  pwl(0 0 10u {vdd})
iref     0      iref   dc 1u     pwl(0 0 10u 1u)
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- references and control pins ---------------------------------------------
vcmsrc   vcms   0      dc 0.9    pwl(0 0 10u 0.9)
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      dc {hi*vdd}  pwl(0 0 10u {hi*vdd})
rrng     rngs   rng    10k
vpd      pd     0      0

* ---- in-phase carriers ---------------------------------------------------------
vxp      xps    0      sin(0 {xamp/2} {fsig})
vxn      xns    0      sin(0 {-xamp/2} {fsig})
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
save v(out) v(vcm) v(vq) v(xp) v(xn) v(yp) v(yn) v(vdd) v(xdut.xpre.en)
tran 200n 2m 0 200n uic
wrdata startnet.txt v(out) v(vcm) v(vq) v(xp) v(xn) v(yp) v(yn) v(vdd) v(xdut.xpre.en)
rusage time
.endc
.end
