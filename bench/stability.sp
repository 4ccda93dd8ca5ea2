* Godquar loop stability testbench
* ============================================================================
* stability.sp   amplifier and CMFB loop gains by double injection
* ============================================================================
* The channel is wired here as in godquar.spice, with the two loops opened
* at their break ports: the drive node to FB of the amplifier, CMO to CMG of
* the load. The ADC load (cload) sits behind the isolation resistor on OUT.
* The input stages of the control pins and the precharge are left out: RNG
* reaches the range switches directly, and power-down is tied off.
* Each loop gets a 1 V series injection and then a 1 A shunt injection.
* X and Y sit about a copy of VQ filtered as the input network filters it
* (1 MOhm to 1 nF a pin), so the inputs do not follow VQ at the loops'
* crossovers. An unfiltered copy let VG, which the CMFB loop moves through
* the core, return to the inputs through VQ, and read 5 to 10 degrees more
* CMFB margin than the AC-coupled channel has.
.include ../cells/godquar.spice

.param vdd=1.8  hi=0  xdc=0  ydc=0  xac=0  xamp=0  yamp=0  fsig=50k
.param ampv=0  ampi=0  cmv=0  cmi=0

vdd      vdd    0      {vdd}
iref     0      iref   1u

* ---- references --------------------------------------------------------------
vcmsrc   vcms   0      0.9
rvcm     vcms   vcm    10k
vrngsrc  rngs   0      {hi*vdd}
rrng     rngs   rng    10k

* ---- X and Y about the network's copy of VQ -----------------------------------
rqf      vq     vqf    250k
cqf      vqf    0      4n
eqbuf    vqb    0      vqf    0      1
vx       xd     0      dc {xdc} ac {xac}
vy       yd     0      dc {ydc}
exp      xps    vqb    xd     0      0.5
exn      xns    vqb    xd     0     -0.5
eyp      yps    vqb    yd     0      0.5
eyn      yns    vqb    yd     0     -0.5
rxp      xps    xp     10k
rxn      xns    xn     10k
ryp      yps    yp     10k
ryn      yns    yn     10k

* ---- ADC capacitance ----------------------------------------------------------
.param cload=2p
cadc     out    0      {cload}

* ---- channel with opened loops ---------------------------------------------
xcore    xp xn yp yn vg a b 0                  godquar_core
xload    vdd 0 a b ha hb vcm vdd ibl irg cmo cmg               godquar_load
xamp     vdd 0 a b ha hb rng 0 vdd vcm drv fb iba             godquar_amp
xriso    drv    out    0      sky130_fd_pr__res_high_po_0p69 l=106
xrep     vdd 0 rng 0 vdd ibr ibk vq vg                         godquar_replica
xbias    vdd 0 iref 0 vdd irg ibr ibl iba ibk                  godquar_bias
cwxp     xp     0      20f
cwxn     xn     0      20f
cwyp     yp     0      20f
cwyn     yn     0      20f
cwa      a      0      20f
cwb      b      0      20f
cwha     ha     0      10f
cwhb     hb     0      10f
cwvq     vq     0      30f
cwvg     vg     0      20f
cwout    out    0      20f

* ---- loop probes -----------------------------------------------------------
vampprobe  drv    fb     dc 0  ac {ampv}
iampprobe  0      drv    dc 0  ac {ampi}
vcmprobe   cmo    cmg    dc 0  ac {cmv}
icmprobe   0      cmo    dc 0  ac {cmi}

.control
set wr_vecnames
set wr_singlescale
let conditions = 3
let index = 0
while index < conditions
  if index = 0
    alterparam hi=0
    alterparam xdc=0
    alterparam ydc=0
    set condition = idle
  end
  if index = 1
    alterparam hi=1
    alterparam xdc=0.2
    alterparam ydc=0.2
    set condition = high
  end
  if index = 2
    alterparam hi=1
    alterparam xdc=-0.2
    alterparam ydc=0.2
    set condition = low
  end

* ---- amplifier loop --------------------------------------------------------
  alterparam ampv=1
  alterparam ampi=0
  alterparam cmv=0
  alterparam cmi=0
  reset
  ac dec 20 0.1 1G
  let real_driver = real(v(drv))
  let imag_driver = imag(v(drv))
  let real_load = real(v(fb))
  let imag_load = imag(v(fb))
  wrdata amp_voltage_{$condition}.txt real_driver imag_driver real_load imag_load
  alterparam ampv=0
  alterparam ampi=1
  reset
  ac dec 20 0.1 1G
  let real_probe = real(i(vampprobe))
  let imag_probe = imag(i(vampprobe))
  wrdata amp_current_{$condition}.txt real_probe imag_probe

* ---- CMFB loop -------------------------------------------------------------
  alterparam ampi=0
  alterparam cmv=1
  reset
  ac dec 20 0.1 1G
  let real_driver = real(v(cmo))
  let imag_driver = imag(v(cmo))
  let real_load = real(v(cmg))
  let imag_load = imag(v(cmg))
  wrdata cmfb_voltage_{$condition}.txt real_driver imag_driver real_load imag_load
  alterparam cmv=0
  alterparam cmi=1
  reset
  ac dec 20 0.1 1G
  let real_probe = real(i(vcmprobe))
  let imag_probe = imag(i(vcmprobe))
  wrdata cmfb_current_{$condition}.txt real_probe imag_probe

  let index = index + 1
end
.endc
.end
