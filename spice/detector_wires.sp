* detector_wires: estimated wire loads on the detector's nets
.subckt detector_wires VTAP NB RDY HYS WAKE VSS
* metal 1 over field at 0.1 fF/um: VTAP 150 um, NB 200 um, RDY 150 um, HYS 150 um, WAKE 100 um
CW_VTAP VTAP VSS 15f
CW_NB   NB   VSS 20f
CW_RDY  RDY  VSS 15f
CW_HYS  HYS  VSS 15f
CW_WAKE WAKE VSS 10f
.ends detector_wires
