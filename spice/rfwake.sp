* rfwake: the whole front end, a level above the leaf blocks (rect, limiter, detector's leaves).
* Ports: RFP RFN VOUT VSS VREF T3 T2 T1 T0 WAKE.
.include spice/detector.sp
.subckt rfwake RFP RFN VOUT VSS VREF T3 T2 T1 T0 WAKE
* rect with its overlay nets; deep n-well ties DNW1..3 all to VOUT (chosen by the npn collector
* current, see the rect benches' npn_ic_na).
Xrect RFP RFN VOUT VSS A1 B1 NA1 NB1 R1 VOUT A2 B2 NA2 NB2 R2 VOUT A3 B3 NA3 NB3 VOUT rect
Xnpn  VSS R1 R2 A1 B1 NA1 NB1 VOUT A2 B2 NA2 NB2 VOUT A3 B3 NA3 NB3 VOUT rect_npn
Xwire RFP RFN VOUT VSS R1 R2 A1 B1 NA1 NB1 A2 B2 NA2 NB2 A3 B3 NA3 NB3 rect_wires
Xlim  VOUT VSS limiter
Xdet  VOUT VSS VREF T3 T2 T1 T0 WAKE detector
.ends rfwake
