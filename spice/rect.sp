* rect: three stacked stages of the cross-coupled DTMOS rectifier with floating sub-circuits,
* after "RF Energy Harvesting using Cross-coupled Rectifier and DT MOS on SOTB with Phase Effect
* of Paired RF Inputs", section 2.2 (the architecture, rect).
*
* Ports: RFP RFN VOUT VSS, then the nets that the overlays (rect_npn, design-review finding F1, and
* rect_wells) and the benches need, stage by stage:
*   Ak Bk    main nodes of stage k (n+ drains of the main NMOS pair), fed from RFP / RFN via Cmp
*   NAk NBk  nodes of stage k's NMOS floating sub-circuit, fed from RFP / RFN via Csp; they drive
*            the main NMOS gates and, DTMOS, every NMOS body (p-well) of the stage
*   PAk PBk  nodes of stage k's PMOS floating sub-circuit; they drive the main PMOS gates (ports so
*            that a bench can start and save them by the same name, schematic or extracted)
*   R1 R2    rails between the stages (stage 1 sits on VSS, stage 3 delivers VOUT)
*   DNWk     deep n-well of stage k (collector of its npn overlay)
*
* One stage, between its low rail VL and high rail VH:
*   main NMOS pair   MN1 A-VL, MN2 B-VL, gate = body = the sub-circuit node of the other phase
*                    (NB for MN1, NA for MN2): it swings from about VL to VL + 2 Vp unloaded by
*                    the main current, so the NMOS sees a larger gate drive than a plain CCR.
*   main PMOS pair   MP1 A-VH, MP2 B-VH, gate = the PMOS sub-circuit node of the other phase
*                    (PB for MP1, PA for MP2), which swings from VH - 2 Vp to about VH.
*   NMOS sub-circuit MSN1 NA-VL, MSN2 NB-VL cross-coupled (DTMOS): clamps the minimum of NA, NB at
*                    VL; open load, so their DC level is lifted by Vp (the paper's FL nodes).
*   PMOS sub-circuit MSP1 PA-VH, MSP2 PB-VH cross-coupled: clamps the maximum of PA, PB at VH.
* Capacitors: sky130_fd_pr__cap_mim_m3_1 (2 fF/um^2 nominal), top plate c0 on the rectifier node,
* bottom plate c1 on RFP or RFN, the low-impedance side driven by the match.
*
* NMOS: nfet_01v8_lvt, each in its own isolated p-well inside the stage's deep n-well, body = gate.
* The well junctions (pw2dn, ps2dn, ps2nw) are the overlay rect_wells at the level above.
* Junction areas as drawn (layout/rect.tcl; the extraction gives the same): one finger, source
* and drain diffusions 0.29 um long, AS = AD = 0.29 W, PS = PD = 2 (W + 0.29).
*
* PMOS body: tied to the stage's high rail VH (its source when conducting). Reason: a PMOS with
* body = gate would forward-bias its n-well to p+ each cycle and make a vertical PNP into the
* substrate (p+ / n-well / p-substrate), a loss to VSS that no deep n-well can collect; with the
* n-well at VH the p+ / n-well junctions stay at or below zero bias apart from the small drain
* overshoot while the switch conducts.
*
* Deep n-well ties: chosen by the simulated npn collector current; made in spice/rfwake.sp.

.subckt rect RFP RFN VOUT VSS
+ A1 B1 NA1 NB1 PA1 PB1 R1 DNW1
+ A2 B2 NA2 NB2 PA2 PB2 R2 DNW2
+ A3 B3 NA3 NB3 PA3 PB3 DNW3

* stage 1: VSS -> R1 ; stage 2: R1 -> R2 ; stage 3: R2 -> VOUT
Xs1 RFP RFN VSS R1   A1 B1 NA1 NB1 PA1 PB1 rect_stage
Xs2 RFP RFN R1  R2   A2 B2 NA2 NB2 PA2 PB2 rect_stage
Xs3 RFP RFN R2  VOUT A3 B3 NA3 NB3 PA3 PB3 rect_stage

* VSS (the substrate) and DNWk (the deep n-wells) join no drawn device: they are the overlays'
* nets (rect_npn, rect_wells), tied at the level above (spice/rfwake.sp, the Xrect line), so that
* the ties stay visible beside the npn collectors that they are.
.ends rect

* One stage. VL low rail, VH high rail.
.subckt rect_stage RFP RFN VL VH A B NA NB PA PB
* Cmp = 1.0 pF (the paper's value): two MIM units of 15.8 um x 15.8 um, the unit of Csp, so a
*   stage's capacitors match; large against the main node's device capacitance (about 60 fF) so
*   most of Vp reaches A and B.
XCA A  RFP sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 m=2
XCB B  RFN sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 m=2
* Csp = 0.5 pF (the paper's value): 15.8 um x 15.8 um. The sub-circuit node drives the main NMOS
*   gate, its p-well and two n+ junctions (about 60 fF with the wire): 0.5 pF passes about 90% of
*   Vp to it. A first cut with 0.25 pF lost about 20% of the gate swing and, worse, left the
*   sub-circuit nodes of stages 2 and 3 charging by only 0.15 mV a cycle (the weak clamp MSN against
*   the node capacitance), so they sat below their stage's low rail for thousands of cycles.
XCNA NA RFP sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCNB NB RFN sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCPA PA RFP sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCPB PB RFN sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* main NMOS: W 4 um, L 0.15 um: on-resistance about 1 kohm at 0.4 V overdrive, well below the
*   stage's share of the input resistance; larger W adds body-junction (npn) area and node C.
XMN1 A NB VL NB sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN2 B NA VL NA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* main PMOS: W 16 um, L 0.35 um (lvt minimum length). Its forward channel loss was the second
*   largest term of the ff_hot budget at 8 um; 12, 16 and 24 um gained 0.5, 0.7 and 0.8 points
*   there, each with the match retuned, so 16 um, and no n+ area is added.
XMP1 A PB VH VH sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP2 B PA VH VH sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* NMOS sub-circuit: W 3.36 um, L 0.15 um. Every cycle the DTMOS body junctions and the npn
*   base drain charge from the gate nodes, and this clamp puts it back. At 70 C the drain grows,
*   and with 0.84 um the gate nodes sank (NA1 mean 0.09 V above VL at ff_hot, 0.15 V at 3.36 um).
*   With the 16 um PMOS, 2.52, 3.36 and 5.04 um read 20.4%, 21.0% and 21.6% at ff_hot, and
*   5.04 um would hold more n+ area than the main NMOS.
XMSN1 NA NB VL NB sky130_fd_pr__nfet_01v8_lvt W=3.36 L=0.15 nf=1 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XMSN2 NB NA VL NA sky130_fd_pr__nfet_01v8_lvt W=3.36 L=0.15 nf=1 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* PMOS sub-circuit: W 1.68 um, L 0.35 um, same role for the PMOS gates.
XMSP1 PA PB VH VH sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMSP2 PB PA VH VH sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

.ends rect_stage
