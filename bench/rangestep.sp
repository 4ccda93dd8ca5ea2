* Godquar range change testbench
* ============================================================================
* rangestep.sp   demodulated output across lo-hi-lo range changes
* ============================================================================
* X and Y are AC-coupled and biased from VQ through 1 MOhm, so after each
* range change their common mode follows the VQ step with a 1 ms time constant.
* The transient starts from the operating point, where the pins sit at VQ and
* the coupling capacitors already hold their DC state.
.include ../cells/godquar.spice

.param vdd=1.8  xamp=0.1  yamp=0.2  fsig=50k
.param up=100u  down=2.1m

vdd      vdd    0      {vdd}
iref     0      iref   1u
xdut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar

* ---- references ------------------------------------------------------------
vcmsrc   vcms   0      0.9
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      pwl(0 0 {up} 0 {up+1n} {vdd} {down} {vdd} {down+1n} 0)
rrng     rngs   rng    10k
vpd      pd     0      0

* ---- in-phase carriers, X at the lo full scale unless xamp is set ----------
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
save v(out) v(vcm) v(rng) v(vq) v(xp) v(xn)
* A 200 ns step bound gives 100 points a carrier period. Halving it moved no
* figure by more than 0.01 mV at tt.
tran 200n 4.1m 0 200n
wrdata rangestep.txt v(out) v(vcm) v(rng) v(vq) v(xp) v(xn)
rusage time
.endc
.end
