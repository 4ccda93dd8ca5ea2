* =====================================================================
* godquar_core.spice   quarter-square squaring core
* =====================================================================

.subckt godquar_core XP XN YP YN VG A B VSS

* ---- squaring pairs -------------------------------------------------
* Each squaring device is a stack of two 11.5/12.5 halves, W/L 0.46 for
* Gcore near 25.5 uA/V^2 and WL 287.5 um^2 for sigma(VT) 0.20 mV.
* Pairs with opposite-sign gates (XP,YN) and (XN,YP) drain to A. The
* exact square-law pair carries more current for a larger gate
* difference, so this wiring gives I(A) - I(B) = +Gcore*x*y.
* The uncontacted diffusion between the halves of a stack is shared, so
* each half carries half of its area and perimeter, as the layout has it.

* pair 1 (XP,YN) to A
xm1a  A   XP  m1   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm1b  m1  XP  S1   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58
xm2a  A   YN  m2   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm2b  m2  YN  S1   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58

* pair 2 (XN,YP) to A
xm3a  A   XN  m3   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm3b  m3  XN  S2   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58
xm4a  A   YP  m4   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm4b  m4  YP  S2   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58

* pair 3 (XP,YP) to B
xm5a  B   XP  m5   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm5b  m5  XP  S3   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58
xm6a  B   YP  m6   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm6b  m6  YP  S3   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58

* pair 4 (XN,YN) to B
xm7a  B   XN  m7   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm7b  m7  XN  S4   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58
xm8a  B   YN  m8   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=3.335   as=1.6675  pd=23.58  ps=11.79
xm8b  m8  YN  S4   VSS  sky130_fd_pr__nfet_01v8  w=11.5  l=12.5  nf=1  ad=1.6675  as=3.335   pd=11.79  ps=23.58

* ---- triode degeneration --------------------------------------------
* W/L 0.625 sets A with the replica VG. Each triode is two 16/12.8 halves,
* WL 410 um^2 (sigma(VT) 0.17 mV), because a triode moves its pair current
* by 6 to 12 nA per mV of VT.
xm9a  S1  VG  t1   VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=4.64    as=2.32    pd=32.58  ps=16.29
xm9b  t1  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=2.32    as=4.64    pd=16.29  ps=32.58
xm10a S2  VG  t2   VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=4.64    as=2.32    pd=32.58  ps=16.29
xm10b t2  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=2.32    as=4.64    pd=16.29  ps=32.58
xm11a S3  VG  t3   VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=4.64    as=2.32    pd=32.58  ps=16.29
xm11b t3  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=2.32    as=4.64    pd=16.29  ps=32.58
xm12a S4  VG  t4   VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=4.64    as=2.32    pd=32.58  ps=16.29
xm12b t4  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=16    l=12.8  nf=1  ad=2.32    as=4.64    pd=16.29  ps=32.58

.ends godquar_core
