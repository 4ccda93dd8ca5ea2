* ============================================================================
* drive.spice   Godquar testbench inputs and ADC load
* ============================================================================
* X and Y are set as differential voltages on xd and yd, then split about a
* buffered copy of VQ, so that the sources draw no DC current from VQ.
* cmoffset moves the input common mode of X and Y away from VQ, vcmref
* sets the ADC's VCM source, and xharmonic sets the frequency of X as a
* multiple of that of Y.

* ---- references ------------------------------------------------------------
vcmsrc   vcms   0      {vcmref}
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      {hi*vdd}
rrng     rngs   rng    10k
vpd      pd     0      {pdon*vdd}

* ---- X and Y about VQ ------------------------------------------------------
.param cmoffset=0  xharmonic=1  pdon=0  vcmref=0.9
eqbuf    vqb    0      vq     0      1
vcmoff   vqc    vqb    dc {cmoffset}
vx       xd     0      dc {xdc} ac {xac} sin({xdc} {xamp} {xharmonic*fsig})
vy       yd     0      dc {ydc} sin({ydc} {yamp} {fsig})
exp      xps    vqc    xd     0      0.5
exn      xns    vqc    xd     0     -0.5
eyp      yps    vqc    yd     0      0.5
eyn      yns    vqc    yd     0     -0.5
rxp      xps    xp     10k
rxn      xns    xn     10k
ryp      yps    yp     10k
ryn      yns    yn     10k

* ---- ADC sampling capacitor ------------------------------------------------
* cload is the ADC's capacitance on OUT: its wiring alone while it converts,
* the sampling capacitor with routing while it acquires.
.param cload=2p
cadc     out    0      {cload}
