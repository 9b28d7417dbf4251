* detector: VOUT comparator chain (divider, nanoamp reference, hysteretic comparator).
* A level above the leaf blocks; the decks include it, signoff supplies the leaves.
* Ports: VOUT VSS VREF T3 T2 T1 T0 WAKE (WAKE open drain, asserted low).
* Xwires: the estimated wire loads of the detector's internal nets (spice/detector_wires.sp),
* dropped once the detector is drawn and extracted.
.include spice/detector_wires.sp
.subckt detector VOUT VSS VREF T3 T2 T1 T0 WAKE
Xdiv   VOUT VTAP VSS T3 T2 T1 T0 HYS divider
Xiref  VOUT VSS NB RDY iref
Xcomp  VOUT VSS VREF VTAP NB RDY HYS WAKE comp
Xwires VTAP NB RDY HYS WAKE VSS detector_wires
.ends detector
