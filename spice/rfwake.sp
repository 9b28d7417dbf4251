* rfwake: the whole front end
.include spice/detector.sp
.subckt rfwake RFP RFN VOUT VSS VREF T3 T2 T1 T0 WAKE
* rectifier and its overlays
* Every deep n-well (DNW1 to DNW3) is tied to VOUT. The p-wells peak about 0.55 V above their
* stage's low rail, so a tie to the stage's own high rail would forward-bias p-well to deep n-well.
Xrect RFP RFN VOUT VSS A1 B1 NA1 NB1 PA1 PB1 R1 VOUT A2 B2 NA2 NB2 PA2 PB2 R2 VOUT A3 B3 NA3 NB3 PA3 PB3 VOUT rect
Xnpn  VSS R1 R2 A1 B1 NA1 NB1 VOUT A2 B2 NA2 NB2 VOUT A3 B3 NA3 NB3 VOUT rect_npn
Xwell VSS R1 R2 VOUT NA1 NB1 VOUT NA2 NB2 VOUT NA3 NB3 VOUT rect_wells
Xlim  VOUT VSS limiter
Xdet  VOUT VSS VREF T3 T2 T1 T0 WAKE detector
.ends rfwake
