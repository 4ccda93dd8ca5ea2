* =====================================================================
* godquar_replica.spice   input common mode and triode gate bias
* =====================================================================

.subckt godquar_replica VDD VSS RNG IBR VQ VG

* ---- bias input diode -----------------------------------------------
* Six unit pfets (W/L 18 together) keep IBR above 0.35 V at ss, 1.62 V, 0 C.
xp1   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp2   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp3   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp4   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp5   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp6   IBR  IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* ---- squaring device replica ----------------------------------------
* 7 diode units of 1/6 uA give 1.2 uA, 0.4 of the core squaring current
xp7   VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp8   VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp9   VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp10  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp11  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp12  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xp13  VQ   IBR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=6  l=2  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

* two 5.75/12.5 halves, the core stack at 0.4 of its width
xn1a  VQ   VQ   q1   VSS  sky130_fd_pr__nfet_01v8  w=5.75  l=12.5  nf=1  ad=1.668  as=1.668  pd=12.08  ps=12.08
xn1b  q1   VQ   QS   VSS  sky130_fd_pr__nfet_01v8  w=5.75  l=12.5  nf=1  ad=1.668  as=1.668  pd=12.08  ps=12.08

* four 8/12.8 triode halves in series, W/L 0.2 of a core triode for 0.2 of its current
xn2a  QS   VG   q2   VSS  sky130_fd_pr__nfet_01v8  w=8  l=12.8  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xn2b  q2   VG   q3   VSS  sky130_fd_pr__nfet_01v8  w=8  l=12.8  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xn2c  q3   VG   q4   VSS  sky130_fd_pr__nfet_01v8  w=8  l=12.8  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xn2d  q4   VG   VSS  VSS  sky130_fd_pr__nfet_01v8  w=8  l=12.8  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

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

* ---- estimated wire load --------------------------------------------
cwvq  VQ   VSS  200f
cwvg  VG   VSS  100f

.ends godquar_replica
