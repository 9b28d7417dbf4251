* rf_path: rect and its overlays alone, for forced-VOUT runs
* Instance and net names match spice/rfwake.sp, so a state saved here starts the whole circuit.
.subckt rf_path RFP RFN VOUT VSS
Xrect RFP RFN VOUT VSS A1 B1 NA1 NB1 PA1 PB1 R1 VOUT A2 B2 NA2 NB2 PA2 PB2 R2 VOUT A3 B3 NA3 NB3 PA3 PB3 VOUT rect
Xnpn  VSS R1 R2 A1 B1 NA1 NB1 VOUT A2 B2 NA2 NB2 VOUT A3 B3 NA3 NB3 VOUT rect_npn
Xwell VSS R1 R2 VOUT NA1 NB1 VOUT NA2 NB2 VOUT NA3 NB3 VOUT rect_wells
.ends rf_path
