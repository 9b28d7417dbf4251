* rect: three-stage cross-coupled DTMOS rectifier with floating sub-circuits, after "RF Energy
* Harvesting using Cross-coupled Rectifier and DT MOS on SOTB with Phase Effect of Paired RF Inputs", 2.2

.subckt rect RFP RFN VOUT VSS
+ A1 B1 NA1 NB1 PA1 PB1 R1 DNW1
+ A2 B2 NA2 NB2 PA2 PB2 R2 DNW2
+ A3 B3 NA3 NB3 PA3 PB3 DNW3

* stages, VSS up to VOUT
Xs1 RFP RFN VSS R1   A1 B1 NA1 NB1 PA1 PB1 rect_stage
Xs2 RFP RFN R1  R2   A2 B2 NA2 NB2 PA2 PB2 rect_stage
Xs3 RFP RFN R2  VOUT A3 B3 NA3 NB3 PA3 PB3 rect_stage

* VSS and DNW1 to DNW3 join no device here. They are the overlays' nets, tied at the level above.
.ends rect

* one stage between its low rail VL and high rail VH
.subckt rect_stage RFP RFN VL VH A B NA NB PA PB
* MIM bottom plates on RFP and RFN, the side that the match drives
* Cmp 1.0 pF, the paper's value, in two units of Csp's size; large against the main node's 60 fF
XCA A  RFP sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 m=2
XCB B  RFN sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 m=2
* Csp 0.5 pF, the paper's value, passes about 90% of Vp to the 60 fF sub-circuit node. With
* 0.25 pF the nodes of stages 2 and 3 sat below their low rail for thousands of cycles.
XCNA NA RFP sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCNB NB RFN sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCPA PA RFP sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCPB PB RFN sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* main NMOS, body = gate, each in its own p-well in the stage's deep n-well
* Two 5 um fingers on one drain. The drain junction is the one that the gate drive forward-biases
* most (the drain swings below the low rail while the gate is high), so the shared drain halves
* the charge that it drains from the gate node each cycle, which at 70 C sets the gate drive.
* Junction areas as drawn: drain 0.165 W a finger, each outer source 0.31 W.
XMN1  A NB VL NB sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 as=1.55 ad=0.825 ps=10.62 pd=5.33
XMN1F A NB VL NB sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 as=1.55 ad=0.825 ps=10.62 pd=5.33
XMN2  B NA VL NA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 as=1.55 ad=0.825 ps=10.62 pd=5.33
XMN2F B NA VL NA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 as=1.55 ad=0.825 ps=10.62 pd=5.33

* main PMOS, body at VH
* Body = gate would forward-bias the n-well each cycle into a vertical PNP to the substrate.
* W 16: against 8 um, 12, 16 and 24 um gained 0.5, 0.7 and 0.8 points at ff_hot
XMP1 A PB VH VH sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP2 B PA VH VH sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* NMOS sub-circuit
* W 5.04 puts back the charge that the body junctions drain from the gate nodes each cycle;
* against 3.36 um it lifts the gate nodes' cycle mean by about 15 mV at ss, 70 C
XMSN1 NA NB VL NB sky130_fd_pr__nfet_01v8_lvt W=5.04 L=0.15 nf=1 as=1.4616 ad=1.4616 ps=10.66 pd=10.66
XMSN2 NB NA VL NA sky130_fd_pr__nfet_01v8_lvt W=5.04 L=0.15 nf=1 as=1.4616 ad=1.4616 ps=10.66 pd=10.66

* PMOS sub-circuit
XMSP1 PA PB VH VH sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMSP2 PB PA VH VH sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

.ends rect_stage
