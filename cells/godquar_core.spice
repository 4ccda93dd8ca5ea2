* =====================================================================
* godquar_core.spice   quarter-square squaring core
* =====================================================================

.subckt godquar_core XP XN YP YN VG A B VSS

* ---- squaring pairs -------------------------------------------------
* Each squaring device is a stack of two 14.375/12.5 halves, W/L 0.575,
* so 3.1 uA at the replica's overdrive lowers the core noise. WL 359 um^2.
* Pairs with opposite-sign gates (XP,YN) and (XN,YP) drain to A. The
* exact square-law pair carries more current for a larger gate
* difference, so this wiring gives I(A) - I(B) = +Gcore*x*y.
* The uncontacted diffusion between the halves of a stack is shared, so
* each half carries half of its area and perimeter, as the layout has it.

* pair 1 (XP,YN) to A
xm1a  A   XP  m1   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm1b  m1  XP  S1   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33
xm2a  A   YN  m2   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm2b  m2  YN  S1   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33

* pair 2 (XN,YP) to A
xm3a  A   XN  m3   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm3b  m3  XN  S2   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33
xm4a  A   YP  m4   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm4b  m4  YP  S2   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33

* pair 3 (XP,YP) to B
xm5a  B   XP  m5   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm5b  m5  XP  S3   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33
xm6a  B   YP  m6   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm6b  m6  YP  S3   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33

* pair 4 (XN,YN) to B
xm7a  B   XN  m7   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm7b  m7  XN  S4   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33
xm8a  B   YN  m8   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=4.169   as=2.084   pd=29.33  ps=14.665
xm8b  m8  YN  S4   VSS  sky130_fd_pr__nfet_01v8  w=14.375 l=12.5 nf=1  ad=2.084   as=4.169   pd=14.665 ps=29.33

* ---- triode degeneration --------------------------------------------
* W/L 0.78 keeps A with the replica VG at 1.25 times the squaring width.
* Each triode is two 20/12.8 halves, WL 512 um^2.
xm9a  S1  VG  t1   VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=5.8     as=2.9     pd=40.58  ps=20.29
xm9b  t1  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=2.9     as=5.8     pd=20.29  ps=40.58
xm10a S2  VG  t2   VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=5.8     as=2.9     pd=40.58  ps=20.29
xm10b t2  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=2.9     as=5.8     pd=20.29  ps=40.58
xm11a S3  VG  t3   VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=5.8     as=2.9     pd=40.58  ps=20.29
xm11b t3  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=2.9     as=5.8     pd=20.29  ps=40.58
xm12a S4  VG  t4   VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=5.8     as=2.9     pd=40.58  ps=20.29
xm12b t4  VG  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20    l=12.8  nf=1  ad=2.9     as=5.8     pd=20.29  ps=40.58

.ends godquar_core
