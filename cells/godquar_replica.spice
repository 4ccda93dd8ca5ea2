* =====================================================================
* godquar_replica.spice   input common mode and triode gate bias
* =====================================================================

.subckt godquar_replica VDD VSS RNG PD PDB IBR IBK VQ VG

* ---- bias input diode -----------------------------------------------
* Six unit pfets (W/L 18 together) keep IBR above 0.35 V at ss, 1.62 V, 0 C.
xp1   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp2   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp3   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp4   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp5   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp6   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* ---- squaring device replica ----------------------------------------
* 15 diode units of 1/6 uA give I_D = 2.5 uA
xp7   VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp8   VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp9   VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp10  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp11  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp12  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp13  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp14  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp15  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp16  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp17  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp18  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp19  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp20  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp21  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* same stack as a core squaring device
xn1a  VQ   VQ   q1   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154 as=4.7154 pd=33.1   ps=33.1
xn1b  q1   VQ   QS   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154 as=4.7154 pd=33.1   ps=33.1

* four triode halves in series, half the W/L for half the current
xn2a  QS   VG   q2   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1 nf=1  ad=6.5627 as=6.5627 pd=45.84  ps=45.84
xn2b  q2   VG   q3   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1 nf=1  ad=6.5627 as=6.5627 pd=45.84  ps=45.84
xn2c  q3   VG   q4   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1 nf=1  ad=6.5627 as=6.5627 pd=45.84  ps=45.84
xn2d  q4   VG   VSS  VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1 nf=1  ad=6.5627 as=6.5627 pd=45.84  ps=45.84

* ---- triode gate bias -----------------------------------------------
* Four 9/2 units of 0.25 uA feed the VG diode in lo, three in hi.
* The switch sits at the supply end and carries no signal. Its drop of
* under 1 mV trims the lo current by less than 0.5%.
xp22  VG   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=9  l=2  nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xp23  VG   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=9  l=2  nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xp24  VG   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=9  l=2  nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xp25  VG   IBR  lo   VDD  sky130_fd_pr__pfet_01v8  w=9  l=2  nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xp26  lo   RNG  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4  l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Diode is four 5/20 segments (W/L 1/16), long and close to the triode
* width, so that VG tracks the triode threshold and A holds within 1%
* over corners.
xn3   VG   VG   g1   VSS  sky130_fd_pr__nfet_01v8  w=5  l=20  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xn4   g1   VG   g2   VSS  sky130_fd_pr__nfet_01v8  w=5  l=20  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xn5   g2   VG   g3   VSS  sky130_fd_pr__nfet_01v8  w=5  l=20  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xn6   g3   VG   VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=20  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ---- power-down switches --------------------------------------------
* VG restarts from VSS at the VG branch current and charges the triode gates
* here and in the core, so it needs 60 to 70 us at tt to settle after wake-up.
xp27  IBR  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xn7   VG   PD   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- common-mode keeper ---------------------------------------------
* A copy of the replica at one tenth of every current, fed from IBK, which
* the bias block sinks in power-down only. It holds VQ while the replica is
* off. While the channel runs, IBK and the keeper's VG are held at their
* rails, so the keeper draws nothing and its stack nothing from VQ. Each
* copy keeps one tenth of the W/L at a width near the replica's. Devices of
* one tenth the width fall in narrow bins of the kit and held VQ 6 to 13 mV
* high.
xkoff IBK  PD   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xkgof VGK  PDB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* keeper input diode
xkp1  IBK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp2  IBK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp3  IBK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp4  IBK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp5  IBK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp6  IBK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* keeper common mode
xkp7  VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp8  VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp9  VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp10 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp11 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp12 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp13 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp14 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp15 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp16 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp17 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp18 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp19 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp20 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xkp21 VQ   IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=20  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* keeper stack
* The models stop at L = 20.2 um, so each half is a chain of segments in the
* replica's width bin: five 8.13/17.68 per squaring half, four 9.052/18.1 per
* triode half.
xkn1  VQ   VQ   ka1  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn2  ka1  VQ   ka2  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn3  ka2  VQ   ka3  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn4  ka3  VQ   ka4  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn5  ka4  VQ   kq1  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn6  kq1  VQ   ka5  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn7  ka5  VQ   ka6  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn8  ka6  VQ   ka7  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn9  ka7  VQ   ka8  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84
xkn10 ka8  VQ   kqs  VSS  sky130_fd_pr__nfet_01v8  w=8.13  l=17.68  nf=1  ad=2.3577  as=2.3577  pd=16.84  ps=16.84

xkn11 kqs  VGK  kt1  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn12 kt1  VGK  kt2  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn13 kt2  VGK  kt3  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn14 kt3  VGK  kt4  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn15 kt4  VGK  kt5  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn16 kt5  VGK  kt6  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn17 kt6  VGK  kt7  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn18 kt7  VGK  kt8  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn19 kt8  VGK  kt9  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn20 kt9  VGK  kt10 VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn21 kt10 VGK  kt11 VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn22 kt11 VGK  kt12 VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn23 kt12 VGK  kt13 VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn24 kt13 VGK  kt14 VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn25 kt14 VGK  kt15 VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684
xkn26 kt15 VGK  VSS  VSS  sky130_fd_pr__nfet_01v8  w=9.052  l=18.1  nf=1  ad=2.62508  as=2.62508  pd=18.684  ps=18.684

* keeper triode gate bias
xkp22 VGK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=9  l=20   nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xkp23 VGK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=9  l=20   nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xkp24 VGK  IBK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=9  l=20   nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xkp25 VGK  IBK  klo  VDD  sky130_fd_pr__pfet_01v8  w=9  l=20   nf=1  ad=2.61  as=2.61  pd=18.58  ps=18.58
xkp26 klo  RNG  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* Ten 5/20 segments in each diode quarter left VQ 3 to 7 mV high at the
* corners. Five 2.5/20 segments have the same W/L and hold it within 3 mV.
xkn27 VGK  VGK  kg1  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn28 kg1  VGK  kg2  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn29 kg2  VGK  kg3  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn30 kg3  VGK  kg4  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn31 kg4  VGK  kg5  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn32 kg5  VGK  kg6  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn33 kg6  VGK  kg7  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn34 kg7  VGK  kg8  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn35 kg8  VGK  kg9  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn36 kg9  VGK  kg10 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn37 kg10 VGK  kg11 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn38 kg11 VGK  kg12 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn39 kg12 VGK  kg13 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn40 kg13 VGK  kg14 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn41 kg14 VGK  kg15 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn42 kg15 VGK  kg16 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn43 kg16 VGK  kg17 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn44 kg17 VGK  kg18 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn45 kg18 VGK  kg19 VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58
xkn46 kg19 VGK  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=20  nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58

* ---- estimated wire load --------------------------------------------
cwvq  VQ   VSS  200f
cwvg  VG   VSS  100f

.ends godquar_replica
