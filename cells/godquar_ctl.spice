* =====================================================================
* godquar_ctl.spice   control pin input stage with hysteresis
* =====================================================================

.subckt godquar_ctl VDD VSS PIN OUT OUTB

* ---- pull-down ------------------------------------------------------
* Passive, so an open pin reads low while the reference current is off.
* A resistor rather than a gate-at-VDD nfet, so the current follows the
* pin alone: 1.1 to 1.5 uA from a pin held at 1.98 V.
xrpull1  PIN    PULL1  VSS  sky130_fd_pr__res_high_po_0p35 l=375
xrpull2  PULL1  PULL2  VSS  sky130_fd_pr__res_high_po_0p35 l=375
xrpull3  PULL2  PULL3  VSS  sky130_fd_pr__res_high_po_0p35 l=375
xrpull4  PULL3  VSS    VSS  sky130_fd_pr__res_high_po_0p35 l=375

* ---- Schmitt trigger ------------------------------------------------
* Every path from VDD to VSS passes a device of L 15 or 20, which holds
* the supply current under 1.3 uA at any pin level.

* n side
* L 15, not 20: the ss model of a 0.42/20 nfet gives NaN at zero drain
* voltage, where xmnin1 rests with the pin high.
xmnin1   NMID   PIN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=15   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnin2   PINB   PIN    NMID VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnfb    VDD    PINB   NMID VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=15   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* p side
* Short outer pfet, long feedback pfet and lvt inner pfet lift the
* falling threshold to 0.36 VDD at sf, 1.62 V, 0 C
xmpin1   PMID   PIN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpin2   PINB   PIN    PMID VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpfb    VSS    PINB   PMID VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverters -----------------------------------------------
xmoutp   OUT    PINB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmoutn   OUT    PINB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmoutbp  OUTB   OUT    VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmoutbn  OUTB   OUT    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends godquar_ctl
