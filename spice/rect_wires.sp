* rect_wires: estimated wire loads on the rectifier's nets, a separate instance at the level above
* (the architecture, bench conditions), dropped once the block is drawn and extracted.
* Plain capacitors to VSS, estimated from the planned floorplan (three stages side by side, about
* 120 um x 60 um, metal 2/3 at about 0.1 fF/um over field plus fringe):
*   RFP, RFN   feed lines across all three stages to 9 capacitors each: 150 um  -> 20 fF
*   Ak, Bk     main node: Cmp top plate to two drains, 30 um               ->  4 fF
*   NAk, NBk   sub-circuit node: Csp to four gates and two p-wells, 40 um   ->  5 fF
*   R1, R2     inter-stage rails, 40 um                                     ->  5 fF
*   VOUT       output rail to the pad ring edge, 100 um                     -> 12 fF
* Ports: RFP RFN VOUT VSS R1 R2, then per stage k: Ak Bk NAk NBk.
.subckt rect_wires RFP RFN VOUT VSS R1 R2 A1 B1 NA1 NB1 A2 B2 NA2 NB2 A3 B3 NA3 NB3
CRFP RFP VSS 20f
CRFN RFN VSS 20f
CVOUT VOUT VSS 12f
CR1 R1 VSS 5f
CR2 R2 VSS 5f
CA1 A1 VSS 4f
CB1 B1 VSS 4f
CNA1 NA1 VSS 5f
CNB1 NB1 VSS 5f
CA2 A2 VSS 4f
CB2 B2 VSS 4f
CNA2 NA2 VSS 5f
CNB2 NB2 VSS 5f
CA3 A3 VSS 4f
CB3 B3 VSS 4f
CNA3 NA3 VSS 5f
CNB3 NB3 VSS 5f
.ends rect_wires
