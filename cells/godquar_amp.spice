* =====================================================================
* godquar_amp.spice   output amplifier with differential-difference input
* =====================================================================

.subckt godquar_amp VDD VSS A B HA HB RNG PD PDB VCM OUT FB IBA

* ---- bias -----------------------------------------------------------
* Wide, short pfet diode keeps IBA near 0.5 V at ss 1.62 V 0 C
xmpbias   IBA    IBA    VDD    VDD    sky130_fd_pr__pfet_01v8     w=20  l=2    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xmpnbias  NBIAS  IBA    VDD    VDD    sky130_fd_pr__pfet_01v8     w=20  l=2    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
* Same 40/40 stack as the tail sinks
xmnbiasa  NBIAS  NBIAS  NBIASS VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmnbiasb  NBIASS NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58

* ---- tail sinks -----------------------------------------------------
* One 1 uA sink per side. Sink mismatch current flows through the
* degeneration resistor, so each sink is a 40/40 stack (WL 1600 um^2,
* sigma(VT) 0.08 mV) that still saturates at 0.24 V at ss
xmsink1a  T1     NBIAS  T1S    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsink1b  T1S    NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsink2a  T2     NBIAS  T2S    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsink2b  T2S    NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsinkma  TFM    NBIAS  TFMS   VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsinkmb  TFMS   NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsinkca  TFC    NBIAS  TFCS   VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
xmsinkcb  TFCS   NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=40  l=20   nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58

* ---- range steering -------------------------------------------------
xmrngp    RNGB   RNG    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmrngn    RNGB   RNG    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
* Tail switches, 20 mV drop at 1 uA
xmswla    SLA    RNGB   T1     VSS    sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmswlb    SLB    RNGB   T2     VSS    sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmswha    SHA    RNG    T1     VSS    sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmswhb    SHB    RNG    T2     VSS    sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
* Always-on copies give the feedback tails the same drop
xmswfm    SFM    VDD    TFM    VSS    sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmswfc    SFC    VDD    TFC    VSS    sky130_fd_pr__nfet_01v8     w=2   l=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- input pairs ----------------------------------------------------
* Each input device sits in its own p-well over deep n-well (at VDD),
* with body tied to source. With body at VSS the feedback pair's gm
* follows its common mode (VCM + (OUT-VCM)/4) and bends the transfer by
* 1.4 mV at OUT.
* WL 100 um^2 for sigma(VT) 0.55 mV, W/L 4 for weak inversion
xmina     D1     A      SLA    SLA    sky130_fd_pr__nfet_01v8_lvt w=20  l=5    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xminb     D2     B      SLB    SLB    sky130_fd_pr__nfet_01v8_lvt w=20  l=5    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xminha    D1     HA     SHA    SHA    sky130_fd_pr__nfet_01v8_lvt w=20  l=5    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xminhb    D2     HB     SHB    SHB    sky130_fd_pr__nfet_01v8_lvt w=20  l=5    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xminfm    D1     MID    SFM    SFM    sky130_fd_pr__nfet_01v8_lvt w=20  l=5    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xminfc    D2     VCM    SFC    SFC    sky130_fd_pr__nfet_01v8_lvt w=20  l=5    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ---- source degeneration --------------------------------------------
* About 300 kOhm each keeps steering near 50 % at 0.2 V differential.
* All three must stay identical for the pairs' curvature to cancel.
xrdegl    SLA    SLB    VSS    sky130_fd_pr__res_high_po_0p35 l=330
xrdegh    SHA    SHB    VSS    sky130_fd_pr__res_high_po_0p35 l=330
xrdegf    SFM    SFC    VSS    sky130_fd_pr__res_high_po_0p35 l=330

* ---- first-stage mirror ---------------------------------------------
* 56/12.6 stacks, WL 706 um^2 for sigma(VT) 0.41 mV. The 80/18 stacks
* (0.29 mV) put the mirror pole near 0.45 MHz, and its doublet left a 0.56 mV
* tail after a 2 us acquisition at ff, 1.98 V, 70 C with high passives. The
* low overdrive keeps D1 at 0.85 V or more at sf, 1.62 V, 0 C, so the
* feedback device stays saturated with OUT 500 mV above VCM.
xmpload1a D1     D1     D1S    VDD    sky130_fd_pr__pfet_01v8_lvt w=56  l=6.3  nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmpload1b D1S    D1     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=56  l=6.3  nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmpload2a D2     D1     D2S    VDD    sky130_fd_pr__pfet_01v8_lvt w=56  l=6.3  nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xmpload2b D2S    D1     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=56  l=6.3  nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58

* ---- output stage ---------------------------------------------------
* Class AB. OUT here is the drive node: the channel reaches its OUT pin
* through the 50 kOhm isolation resistor of the top cell, and the divider
* senses the drive node, so the ADC's capacitance stays outside the loop.
* W 11.5 sets VSG equal to the mirror's at 7 uA, so D2 rests at D1
xmpout    OUT    D2     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=11.5 l=1   nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
* L 2 for output resistance, 7 uA at rest through the loop below
xmnout    OUT    NG     VSS    VSS    sky130_fd_pr__nfet_01v8     w=11  l=2    nf=1 ad=3.19  as=3.19  pd=22.58 ps=22.58

* ---- floating class-AB control --------------------------------------
* A sampling capacitor reset to VDD lifts OUT by up to 1.2 V. The floating
* pair moves NG with D2, so the sink's current rises with D2 and neither
* output device turns off, and D2 has little to recover. The pair's 0.25 uA
* is drawn from D2, so a copy of the pair and its sink draws the same from
* D1 and keeps the mirror balanced. The copy puts its sink at the voltage of
* NG, because 0.55 V more across a plain sink on D1 left 35 dB of supply
* rejection at 50 kHz at ss, 1.62 V, 0 C. Both sinks are 10/40 stacks
* (sigma(VT) 0.17 mV), because their difference reaches the input as an
* offset current.
xmfp      NG     VB3    D2     VDD    sky130_fd_pr__pfet_01v8_lvt w=4   l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmfn      D2     VB4    NG     VSS    sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmfsa     NG     NBIAS  FSM    VSS    sky130_fd_pr__nfet_01v8     w=10  l=20   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmfsb     FSM    NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=10  l=20   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmfrp     NGR    VB3    D1     VDD    sky130_fd_pr__pfet_01v8_lvt w=4   l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmfrn     D1     VB4    NGR    VSS    sky130_fd_pr__nfet_01v8     w=2   l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmfra     NGR    NBIAS  FRM    VSS    sky130_fd_pr__nfet_01v8     w=10  l=20   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmfrb     FRM    NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=10  l=20   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58

* ---- translinear references -----------------------------------------
* Each gate of the floating pair sits two diodes from its rail, so the
* output devices and the pair form translinear loops that hold the rest
* current near 7 uA over corners (7.4 to 8.2 uA at the locked corners)
xmb4src   VB4    IBA    VDD    VDD    sky130_fd_pr__pfet_01v8     w=3   l=2    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
xmb4b     VB4    VB4    VB4M   VSS    sky130_fd_pr__nfet_01v8     w=4   l=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xmb4a     VB4M   VB4M   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1   l=4    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb3snka  VB3    NBIAS  B3M    VSS    sky130_fd_pr__nfet_01v8     w=10  l=20   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmb3snkb  B3M    NBIAS  VSS    VSS    sky130_fd_pr__nfet_01v8     w=10  l=20   nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xmb3d     VB3    VB3    VB3M   VDD    sky130_fd_pr__pfet_01v8_lvt w=8   l=1    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xmb3c     VB3M   VB3M   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1   l=3.1  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- compensation ---------------------------------------------------
* Behind the isolation resistor the ADC load adds at most 20 uS to the drive
* node, against about 200 uS of the two output devices, so the output pole
* no longer moves with the load from 0.3 to 5 pF. The 170 kOhm nulling
* resistor puts the lead zero near 3.9 MHz. A larger one lifts the loop gain
* above 3 MHz and costs gain margin at 0.3 pF (9.7 dB at slow_cold with
* 2 x 220 um against 11.6 dB with 2 x 180 um).
xrnull1   D2     CZ1    VSS    sky130_fd_pr__res_high_po_0p69 l=180
xrnull2   CZ1    CZ     VSS    sky130_fd_pr__res_high_po_0p69 l=180
xccomp    CZ     OUT           sky130_fd_pr__cap_mim_m3_1     w=11  l=11

* ---- supply replica of the compensation ------------------------------
* D2 follows VDD while OUT holds still, so supply ripple drives a current
* through the Miller branch that the first stage would supply from an input
* error (26 dB of rejection at 50 kHz). An equal branch from D1 to VSS draws
* that current from the mirror diode, and the mirror delivers it to D2.
xrrep1    D1     CR1    VSS    sky130_fd_pr__res_high_po_0p69 l=180
xrrep2    CR1    CR     VSS    sky130_fd_pr__res_high_po_0p69 l=180
xcrep     CR     VSS           sky130_fd_pr__cap_mim_m3_1     w=11  l=11

* ---- feedback divider -----------------------------------------------
xrdiv1    FB     DIV1   VSS    sky130_fd_pr__res_high_po_0p69 l=106
xrdiv2    DIV1   MID    VSS    sky130_fd_pr__res_high_po_0p69 l=106
xrdiv3    MID    DIV3   VSS    sky130_fd_pr__res_high_po_0p69 l=106
xrdiv4    DIV3   VCM    VSS    sky130_fd_pr__res_high_po_0p69 l=106

* ---- power-down ------------------------------------------------------
* The bias gates and both output gates are held off, so OUT rests at VCM
* through the divider. The switches on D2 and NG load them with about 2 fF.
xmoffiba  IBA    PDB    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoffnb   NBIAS  PD     VSS    VSS    sky130_fd_pr__nfet_01v8     w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoffd2   D2     PDB    VDD    VDD    sky130_fd_pr__pfet_01v8     w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmoffng   NG     PD     VSS    VSS    sky130_fd_pr__nfet_01v8     w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- well junctions ------------------------------------------------
* Isolated p-well to deep n-well at VDD, 300 um^2 and 70 um a well. The
* kit's pw2dn diode gives 63 to 141 fF over corners at 0.85 to 1.7 V of
* reverse bias, but its series resistance falls as 1/area to 3 pOhm, and
* operating points with it fail or break KCL. The largest value is used.
cwella    SLA    VDD    140f
cwellb    SLB    VDD    140f
cwellha   SHA    VDD    140f
cwellhb   SHB    VDD    140f
cwellfm   SFM    VDD    140f
cwellfc   SFC    VDD    140f

.ends godquar_amp
