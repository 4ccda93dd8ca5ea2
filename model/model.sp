* Godquar model runs
* ============================================================================
* model.sp   fitted model, demodulation and a long AM record
* ============================================================================
* The model bench writes the fitted card (godquar_fit) next to this deck.
.include godquar_fit.spice

.param hi=0  xamp=0.1  yamp=0.2  fsig=50k  depth=0  tone=1k  pdon=0

vdd      vdd    0      {vdd}
iref     0      iref   1u
ndut     vdd 0 xp xn yp yn vq rng pd iref vcm out   godquar_fit

* ---- inputs, as bench/drive.spice has them ------------------------------------
* With depth = 1 the envelope of X swings from zero to xamp at the tone.
vcmsrc   vcms   0      0.9
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      {hi*vdd}
rrng     rngs   rng    10k
vpd      pd     0      {pdon*vdd}
eqbuf    vqb    0      vq     0      1
bx       xd     0      v = {xamp} * (1 - {depth}/2 + {depth}/2 * sin(2*pi*{tone}*time)) * sin(2*pi*{fsig}*time)
vy       yd     0      dc 0 sin(0 {yamp} {fsig})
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

* ---- demodulation, as on the transistors -----------------------------------
alterparam hi=0
alterparam xamp=0.1
reset
tran 20n 120u 0 20n
wrdata demod_lo.txt v(out) v(vcm)

alterparam hi=1
alterparam xamp=0.2
reset
tran 20n 120u 0 20n
wrdata demod_hi.txt v(out) v(vcm)

* ---- power-down, as on the transistors -------------------------------------
alterparam pdon=1
reset
save v(out) v(vcm) i(vdd)
tran 1u 100u
wrdata pd.txt v(out) v(vcm) i(vdd)
alterparam pdon=0
reset
save all

* ---- AM record, 20 whole tone periods after 100 us -------------------------
alterparam depth=1
alterparam hi=0
alterparam xamp=0.1
reset
tran 50n 20.1m 0 50n
linearize v(out) v(vcm)
wrdata record_lo.txt v(out) v(vcm)

alterparam hi=1
alterparam xamp=0.2
reset
tran 50n 20.1m 0 50n
linearize v(out) v(vcm)
wrdata record_hi.txt v(out) v(vcm)
.endc
.end
