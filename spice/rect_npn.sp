* rect_npn: the vertical NPN of every DTMOS in rect (design-review finding F1), kept for extracted
* runs so that LVS compares drawn devices only. Each NMOS n+ region (source or drain) is the
* emitter, its isolated p-well (= the DTMOS body = its gate) the base, the stage's deep n-well the
* collector, the substrate VSS the fourth terminal. Model: sky130_fd_pr__npn_05v5_W1p00L1p00
* (emitter 1 um x 1 um, beta about 39), scaled to each n+ area with the instance multiplier
* m = n+ area / 1 um^2 (the kit's own 'mult' parameter of this subcircuit only scales its mismatch,
* not the device, so m is the scaling that acts). n+ areas are rect's AS / AD:
*   main NMOS  W 4 um x 0.29 um   = 1.16 um^2
*   sub NMOS   W 0.84 um x 0.29 um = 0.2436 um^2
* Ports: VSS R1 R2 and, per stage k, Ak Bk NAk NBk DNWk (the same nets as rect's ports).
* Two junctions are counted twice. The npn's emitter-base junction (n+ to p-well) sits beside the
* MOSFET's own source and drain junction diodes (AS, AD), and its base-collector junction (p-well
* to deep n-well) beside rect's pw2dn diode. Both copies conduct when forward-biased, so the
* simulated rectifier errs towards loss (its output current reads low).
.subckt rect_npn VSS R1 R2
+ A1 B1 NA1 NB1 DNW1
+ A2 B2 NA2 NB2 DNW2
+ A3 B3 NA3 NB3 DNW3
* stage 1 (low rail VSS)
XQ1mn1d DNW1 NB1 A1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ1mn1s DNW1 NB1 VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ1mn2d DNW1 NA1 B1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ1mn2s DNW1 NA1 VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ1msn1d DNW1 NB1 NA1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ1msn1s DNW1 NB1 VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ1msn2d DNW1 NA1 NB1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ1msn2s DNW1 NA1 VSS VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
* stage 2 (low rail R1)
XQ2mn1d DNW2 NB2 A2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ2mn1s DNW2 NB2 R1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ2mn2d DNW2 NA2 B2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ2mn2s DNW2 NA2 R1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ2msn1d DNW2 NB2 NA2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ2msn1s DNW2 NB2 R1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ2msn2d DNW2 NA2 NB2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ2msn2s DNW2 NA2 R1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
* stage 3 (low rail R2)
XQ3mn1d DNW3 NB3 A3 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ3mn1s DNW3 NB3 R2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ3mn2d DNW3 NA3 B3 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ3mn2s DNW3 NA3 R2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.16
XQ3msn1d DNW3 NB3 NA3 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ3msn1s DNW3 NB3 R2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ3msn2d DNW3 NA3 NB3 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
XQ3msn2s DNW3 NA3 R2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.2436
.ends rect_npn
