* rfwake: the whole front end, a level above the leaf blocks (rect, limiter, detector's leaves).
* Ports: RFP RFN VOUT VSS VREF T3 T2 T1 T0 WAKE.
.include spice/detector.sp
.subckt rfwake RFP RFN VOUT VSS VREF T3 T2 T1 T0 WAKE
* rect with its overlay nets; deep n-well ties DNW1..3 all to VOUT, the highest rail. Reason
* (scratch runs at tt, -11 dBm, VOUT forced to 1.45 V): the p-wells (body = gate) peak about
* 0.55 V above their stage's low rail, i.e. at 0.58, 1.06 and 1.53 V in stages 1 to 3; a tie to
* the stage's own high rail (R1 0.48 V, R2 0.97 V) would forward-bias p-well to deep n-well (the
* npn's base-collector junction) in every stage, while with VOUT they stay 0.87 and 0.39 V
* reverse in stages 1 and 2 and within 0.08 V of zero in stage 3. The collector currents of the
* two choices were not compared in simulation.
Xrect RFP RFN VOUT VSS A1 B1 NA1 NB1 PA1 PB1 R1 VOUT A2 B2 NA2 NB2 PA2 PB2 R2 VOUT A3 B3 NA3 NB3 PA3 PB3 VOUT rect
Xnpn  VSS R1 R2 A1 B1 NA1 NB1 VOUT A2 B2 NA2 NB2 VOUT A3 B3 NA3 NB3 VOUT rect_npn
Xwell VSS R1 R2 VOUT NA1 NB1 VOUT NA2 NB2 VOUT NA3 NB3 VOUT rect_wells
Xlim  VOUT VSS limiter
Xdet  VOUT VSS VREF T3 T2 T1 T0 WAKE detector
.ends rfwake
