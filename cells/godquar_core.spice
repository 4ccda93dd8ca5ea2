* =====================================================================
* godquar_core.spice   quarter-square squaring core
* =====================================================================

.subckt godquar_core XP XN YP YN VG A B VSS

* ---- squaring pairs -------------------------------------------------
* Each squaring device is a stack of two 16.26/17.68 halves, W/L 0.46 for
* Gcore near 25.5 uA/V^2 and WL 575 um^2 for sigma(VT) 0.14 mV.
* Pairs with opposite-sign gates (XP,YN) and (XN,YP) drain to A. The
* exact square-law pair carries more current for a larger gate
* difference, so this wiring gives I(A) - I(B) = +Gcore*x*y.
* The uncontacted diffusion between the halves of a stack is shared, so
* each half carries half of its area and perimeter, as the layout has it.

* pair 1 (XP,YN) to A
xm1a  A   XP  m1   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm1b  m1  XP  S1   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1
xm2a  A   YN  m2   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm2b  m2  YN  S1   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1

* pair 2 (XN,YP) to A
xm3a  A   XN  m3   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm3b  m3  XN  S2   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1
xm4a  A   YP  m4   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm4b  m4  YP  S2   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1

* pair 3 (XP,YP) to B
xm5a  B   XP  m5   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm5b  m5  XP  S3   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1
xm6a  B   YP  m6   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm6b  m6  YP  S3   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1

* pair 4 (XN,YN) to B
xm7a  B   XN  m7   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm7b  m7  XN  S4   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1
xm8a  B   YN  m8   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=4.7154  as=2.3577  pd=33.1  ps=16.55
xm8b  m8  YN  S4   VSS  sky130_fd_pr__nfet_01v8  w=16.26 l=17.68 nf=1  ad=2.3577  as=4.7154  pd=16.55 ps=33.1

* ---- triode degeneration --------------------------------------------
* W/L 0.625 sets A with the replica VG. Each triode is two 22.63/18.1
* halves, WL 819 um^2 (sigma(VT) 0.12 mV), because a triode moves its pair
* current by 6 to 12 nA per mV of VT.
xm9a  S1  VG  t1   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=6.5627  as=3.28135 pd=45.84 ps=22.92
xm9b  t1  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=3.28135 as=6.5627  pd=22.92 ps=45.84
xm10a S2  VG  t2   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=6.5627  as=3.28135 pd=45.84 ps=22.92
xm10b t2  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=3.28135 as=6.5627  pd=22.92 ps=45.84
xm11a S3  VG  t3   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=6.5627  as=3.28135 pd=45.84 ps=22.92
xm11b t3  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=3.28135 as=6.5627  pd=22.92 ps=45.84
xm12a S4  VG  t4   VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=6.5627  as=3.28135 pd=45.84 ps=22.92
xm12b t4  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=22.63 l=18.1  nf=1  ad=3.28135 as=6.5627  pd=22.92 ps=45.84

.ends godquar_core
