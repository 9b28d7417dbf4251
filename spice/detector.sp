* detector: divider, nanoamp reference and hysteretic comparator
.include spice/detector_wires.sp
.subckt detector VOUT VSS VREF T3 T2 T1 T0 WAKE
Xdiv   VOUT VTAP VSS T3 T2 T1 T0 HYS divider
Xiref  VOUT VSS NB RDY iref
Xcomp  VOUT VSS VREF VTAP NB RDY HYS WAKE comp
* estimated wire loads, until the detector is drawn
Xwires VTAP NB RDY HYS WAKE VSS detector_wires
.ends detector
