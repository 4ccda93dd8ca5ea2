* ============================================================================
* godquar.spice   Godquar demodulating multiplier, top level
* ============================================================================
* Leaf cells come from their own files. The testbenches include this file,
* and signoff supplies the leaf cells. PD high powers the channel down; the
* reference diode keeps sinking IREF and a keeper holds VQ.

.subckt godquar VDD VSS XP XN YP YN VQ RNG PD IREF VCM OUT

* ---- signal path -----------------------------------------------------------
xcore   XP XN YP YN VG A B VSS                          godquar_core
xload   VDD VSS A B HA HB VCM PDB IBL IRG CMG CMG       godquar_load
xamp    VDD VSS A B HA HB RNGI PDI PDB VCM DRV DRV IBA  godquar_amp

* ---- output isolation ------------------------------------------------------
* 50 kOhm between the amplifier's drive node and OUT keeps the ADC's 0.3 to
* 5 pF out of the amplifier loop. It settles a 2.2 pF sample in 0.11 us.
xriso   DRV   OUT   VSS   sky130_fd_pr__res_high_po_0p69 l=106

* ---- references ------------------------------------------------------------
xrep    VDD VSS RNGI PDI PDB IBR IBK VQ VG              godquar_replica
xbias   VDD VSS IREF PDI PDB IRG IBR IBL IBA IBK        godquar_bias

* ---- control pins ------------------------------------------------------------
* One input stage a pin, so every switch of a function changes at once
xrng    VDD VSS RNG RNGI RNGB                           godquar_ctl
xpd     VDD VSS PD PDI PDB                              godquar_ctl

* ---- power-on precharge of the coupled inputs --------------------------------
xpre    VDD VSS IREF VQ XP XN YP YN                     godquar_pre

* ---- estimated wire load ---------------------------------------------------
* Routing between the blocks, at about 0.1 fF/um of metal 2 over substrate.
cwxp    XP    VSS   20f
cwxn    XN    VSS   20f
cwyp    YP    VSS   20f
cwyn    YN    VSS   20f
cwa     A     VSS   20f
cwb     B     VSS   20f
cwha    HA    VSS   10f
cwhb    HB    VSS   10f
cwvq    VQ    VSS   30f
cwvg    VG    VSS   20f
cwout   OUT   VSS   20f

.ends godquar
