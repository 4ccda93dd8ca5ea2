* Godquar power-down testbench
* ============================================================================
* powerdown.sp   power-down and wake-up through the input network
* ============================================================================
* Every input is AC-coupled through 1 nF and biased from VQ through 1 MOhm,
* with full-scale in-phase carriers. The channel runs from its operating
* point, PD is high from 100 to 900 us, and the record runs 500 us past the
* wake-up. The second run starts in the other range and changes RNG half-way
* through the power-down. Two operating points first give VQ running and in
* power-down without the network's 1 nF capacitors, which would hold VQ for
* milliseconds while the keeper settles it.
.include ../cells/godquar.spice

.param vdd=1.8  hi=0  yamp=0.2  fsig=50k
.param xamp={0.1*(1+hi)}
.param pdon=100u  pdoff=900u  rngat=500u  other=0  pdstart=0
.param rngfrom={other*(1-hi)+(1-other)*hi}

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- references and control pins ---------------------------------------------
vcmsrc   vcms   0      0.9
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      pwl(0 {rngfrom*vdd} {rngat} {rngfrom*vdd} {rngat+10n} {hi*vdd})
rrng     rngs   rng    10k
vpdsrc   pds    0      pwl(0 {pdstart*vdd} {pdon} {pdstart*vdd} {pdon+10n} {vdd} {pdoff} {vdd} {pdoff+10n} 0)
rpd      pds    pd     10k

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
op
wrdata op_running.txt v(vq) v(iref)
alterparam pdstart=1
reset
op
wrdata op_down.txt v(vq) v(iref)
alterparam pdstart=0
reset

save v(out) v(vcm) v(vq) v(xp) v(xn) v(iref) v(pd) v(rng) i(vdd)
tran 200n 1.4m 0 200n
wrdata same.txt v(out) v(vcm) v(vq) v(xp) v(xn) v(iref) v(pd) v(rng) i(vdd)

alterparam other=1
reset
save v(out) v(vcm) v(vq) v(xp) v(xn) v(iref) v(pd) v(rng) i(vdd)
tran 200n 1.4m 0 200n
wrdata changed.txt v(out) v(vcm) v(vq) v(xp) v(xn) v(iref) v(pd) v(rng) i(vdd)
rusage time
.endc
.end
