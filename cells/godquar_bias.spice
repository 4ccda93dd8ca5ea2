* =====================================================================
* godquar_bias.spice   cascoded current sinks from IREF
* =====================================================================

.subckt godquar_bias VDD VSS IREF IBR IBL IBA

* ---- reference branch -----------------------------------------------
* Wide-swing cascode, so IREF sits at one VGS and every sink shares the bottom gate
xmcref    IREF   VCN    XREF   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnref    XREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6

* ---- output sinks ---------------------------------------------------
* Bottom WL 60 um^2 for a 3-sigma error near 2.4 % against the reference
xmcibr    IBR    VCN    XIBR   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnibr    XIBR   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmcibl    IBL    VCN    XIBL   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnibl    XIBL   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
* IBL takes 2 uA, so the load source gates slew twice as fast at power-up
xmcibl2   IBL    VCN    XIBL2  VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnibl2   XIBL2  IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmciba    IBA    VCN    XIBA   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmniba    XIBA   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6

* ---- cascode bias ---------------------------------------------------
* The auxiliary sink has no cascode. A cascode here would hang on VCN, which
* this branch itself sets, and the loop would start only from leakage.
xmnaux    PCAS   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmpcas1   PCAS   PCAS   VDD    VDD    sky130_fd_pr__pfet_01v8  w=20   l=2    nf=1 ad=5.8  as=5.8  pd=40.6 ps=40.6
xmpcas2   VCN    PCAS   VDD    VDD    sky130_fd_pr__pfet_01v8  w=20   l=2    nf=1 ad=5.8  as=5.8  pd=40.6 ps=40.6
* Long narrow diode sets VCN one overdrive above the cascode gate need
xmncas    VCN    VCN    VSS    VSS    sky130_fd_pr__nfet_01v8  w=1   l=8   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends godquar_bias
