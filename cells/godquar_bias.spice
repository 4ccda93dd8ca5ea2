* =====================================================================
* godquar_bias.spice   cascoded current sinks from IREF
* =====================================================================

.subckt godquar_bias VDD VSS IREF PD PDB IRG IBR IBL IBA IBK

* ---- reference branch -----------------------------------------------
* Wide-swing cascode, so IREF sits at one VGS and every sink shares the bottom gate
xmcref    IREF   VCN    XREF   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnref    XREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6

* ---- power-down --------------------------------------------------------
* The reference diode keeps sinking IREF in power-down, so the pin stays at
* its running voltage and the keeper's sink has a reference. The
* bypass carries the reference current once VCN has collapsed. Every sink
* that is off in power-down hangs on IRG, which a pass switch joins to IREF
* in operation and a second switch holds at VSS in power-down.
xmbyp     IREF   PD     XREF   VSS    sky130_fd_pr__nfet_01v8  w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpass    IREF   PDB    IRG    VSS    sky130_fd_pr__nfet_01v8  w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmirg     IRG    PD     VSS    VSS    sky130_fd_pr__nfet_01v8  w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpcasoff PCAS   PDB    VDD    VDD    sky130_fd_pr__pfet_01v8  w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmvcnoff  VCN    PD     VSS    VSS    sky130_fd_pr__nfet_01v8  w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- output sinks ---------------------------------------------------
* Bottom WL 60 um^2 for a 3-sigma error near 2.4 % against the reference
xmcibr    IBR    VCN    XIBR   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnibr    XIBR   IRG    VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmcibl    IBL    VCN    XIBL   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnibl    XIBL   IRG    VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
* IBL takes 2 uA, so the load source gates slew twice as fast at power-up
xmcibl2   IBL    VCN    XIBL2  VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmnibl2   XIBL2  IRG    VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmciba    IBA    VCN    XIBA   VSS    sky130_fd_pr__nfet_01v8  w=10   l=1   nf=1 ad=2.9  as=2.9  pd=20.6  ps=20.6
xmniba    XIBA   IRG    VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6

* ---- keeper sink -----------------------------------------------------
* On in power-down only. Nine reference units in series give 0.1 uA within
* 2 % at every corner, where a single 0.5/12 device read 22 % low at tt
* from its width bin.
xmibkon   IBK    PD     XIBK0  VSS    sky130_fd_pr__nfet_01v8  w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnibk1   XIBK0  IREF   XIBK1  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk2   XIBK1  IREF   XIBK2  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk3   XIBK2  IREF   XIBK3  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk4   XIBK3  IREF   XIBK4  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk5   XIBK4  IREF   XIBK5  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk6   XIBK5  IREF   XIBK6  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk7   XIBK6  IREF   XIBK7  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk8   XIBK7  IREF   XIBK8  VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmnibk9   XIBK8  IREF   VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6

* ---- cascode bias ---------------------------------------------------
* The auxiliary sink has no cascode. A cascode here would hang on VCN, which
* this branch itself sets, and the loop would start only from leakage.
xmnaux    PCAS   IRG    VSS    VSS    sky130_fd_pr__nfet_01v8  w=5   l=12   nf=1 ad=1.45  as=1.45  pd=10.6  ps=10.6
xmpcas1   PCAS   PCAS   VDD    VDD    sky130_fd_pr__pfet_01v8  w=20   l=2    nf=1 ad=5.8  as=5.8  pd=40.6 ps=40.6
xmpcas2   VCN    PCAS   VDD    VDD    sky130_fd_pr__pfet_01v8  w=20   l=2    nf=1 ad=5.8  as=5.8  pd=40.6 ps=40.6
* Long narrow diode sets VCN one overdrive above the cascode gate need
xmncas    VCN    VCN    VSS    VSS    sky130_fd_pr__nfet_01v8  w=1   l=8   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends godquar_bias
