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

* ---- estimated wire load --------------------------------------------
cwvq  VQ   VSS  200f
cwvg  VG   VSS  100f

.ends godquar_replica
