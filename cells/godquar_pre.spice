* =====================================================================
* godquar_pre.spice   power-on common-mode charge of the inputs
* =====================================================================

.subckt godquar_pre VDD VSS IREF VQ XP XN YP YN

* ---- timer bias --------------------------------------------------------
* IREF is the gate of the always-on reference diode (5/12 at 1 uA). Four
* 1/20 sinks in series give about 21 nA, shared by the timer's charge and
* the detector's load. A 0.42/20 sink failed every operating point at ss,
* 0 C.
xtsink1   TBIAS  IREF   TS1    VSS    sky130_fd_pr__nfet_01v8     w=1    l=20  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtsink2   TS1    IREF   TS2    VSS    sky130_fd_pr__nfet_01v8     w=1    l=20  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtsink3   TS2    IREF   TS3    VSS    sky130_fd_pr__nfet_01v8     w=1    l=20  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtsink4   TS3    IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=20  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtdiode   TBIAS  TBIAS  VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xtchg     TMR    TBIAS  VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=16  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtload    DET    TBIAS  VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- timer -------------------------------------------------------------
* The capacitor starts empty at power-up, and the inputs are charged until
* it reaches the detector's threshold near one VT. The charge device is 16 um
* long, because at 4 um its drain-induced barrier lowering at 1.8 V gave
* three times its share of the diode current, and the charge ended at 110 us.
xtcap     TMR    VSS    sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xtdet     DET    TMR    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---- enable ------------------------------------------------------------
* DET leaves its rail slowly, so the first inverter is long to keep its
* crossing current near a microampere.
xinv1p    DETB   DET    VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv1n    DETB   DET    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv2p    EN     DETB   VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
xinv2n    EN     DETB   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv3p    ENB    EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58
xinv3n    ENB    EN     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- tail gate line ----------------------------------------------------
xtgpass   IREF   EN     TG     VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtgoff    TG     ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- X common-mode loop ------------------------------------------------
* The loop moves only the common mode of XP and XN, so the signal passes
* while the coupling capacitors charge. Each input device has its own
* 300 kOhm source resistor, so the pin devices sense the mean of XP and XN
* and not the larger of them while the carrier runs. The two halves'
* currents are mirrored five times into each pin, as units of the diodes'
* width, because a 20 um device against a 4 um diode was 12 % off in its
* width bin. The loop's 17 uS a pin against a 10 kOhm source keeps its gain
* well below one at high frequency.
xxtail1   XT     TG     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5    l=12  nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xxtail2   XT     TG     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5    l=12  nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xxsp      XSD    XP     XSP    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xxsn      XSD    XN     XSN    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xxra      XRD    VQ     XRA    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xxrb      XRD    VQ     XRB    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xxdsp     XSP    XT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xxdsn     XSN    XT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xxdra     XRA    XT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xxdrb     XRB    XT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xxpr      XRD    XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxps      XSD    XSD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxpc      XND    XSD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxnd      XND    XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxop1     XP     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxop2     XP     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxop3     XP     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxop4     XP     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxop5     XP     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxon1     XP     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxon2     XP     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxon3     XP     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxon4     XP     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxon5     XP     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxopn1    XN     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxopn2    XN     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxopn3    XN     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxopn4    XN     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxopn5    XN     XRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxonn1    XN     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxonn2    XN     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxonn3    XN     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxonn4    XN     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxonn5    XN     XND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xxoffr    XRD    EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xxoffs    XSD    EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xxoffn    XND    ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xxofft    XT     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Y common-mode loop ------------------------------------------------
xytail1   YT     TG     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5    l=12  nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xytail2   YT     TG     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5    l=12  nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xysp      YSD    YP     YSP    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xysn      YSD    YN     YSN    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xyra      YRD    VQ     YRA    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xyrb      YRD    VQ     YRB    VSS    sky130_fd_pr__nfet_01v8_lvt w=2    l=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xydsp     YSP    YT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xydsn     YSN    YT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xydra     YRA    YT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xydrb     YRB    YT     VSS    sky130_fd_pr__res_high_po_0p35 l=323
xypr      YRD    YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyps      YSD    YSD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xypc      YND    YSD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xynd      YND    YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyop1     YP     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyop2     YP     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyop3     YP     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyop4     YP     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyop5     YP     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyon1     YP     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyon2     YP     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyon3     YP     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyon4     YP     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyon5     YP     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyopn1    YN     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyopn2    YN     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyopn3    YN     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyopn4    YN     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyopn5    YN     YRD    VDD    VDD    sky130_fd_pr__pfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyonn1    YN     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyonn2    YN     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyonn3    YN     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyonn4    YN     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyonn5    YN     YND    VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=8   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xyoffr    YRD    EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xyoffs    YSD    EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xyoffn    YND    ENB    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xyofft    YT     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends godquar_pre
