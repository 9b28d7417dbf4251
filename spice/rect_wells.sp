* rect_wells: the well junctions of rect, an overlay at the level above beside rect_npn.
* Magic extracts no p-well, deep n-well or n-well diode, so they stay out of rect and LVS compares
* drawn devices only. Cards: the project's copies (spice/parasitics.sp). Areas from the drawn wells.
.include spice/parasitics.sp

* Ports: VSS, the high rails R1 R2 VOUT, then stage by stage its p-well nets NAk NBk and deep
* n-well DNWk.
.subckt rect_wells VSS R1 R2 VOUT NA1 NB1 DNW1 NA2 NB2 DNW2 NA3 NB3 DNW3
Xs1 NA1 NB1 DNW1 R1   VSS rect_wells_stage
Xs2 NA2 NB2 DNW2 R2   VSS rect_wells_stage
Xs3 NA3 NB3 DNW3 VOUT VSS rect_wells_stage
.ends rect_wells

* One stage: NA NB the p-wells (body = gate), DNW its deep n-well, VH its PMOS n-well, SUB VSS.
.subckt rect_wells_stage NA NB DNW VH SUB
* p-well of each NMOS to the deep n-well (anode p-well, cathode DNW):
*   main: (4 + 1.0) x (0.15 + 1.58) = 8.65 um^2, perimeter 13.46 um
*   sub:  (3.36 + 1.0) x (0.15 + 1.58) = 7.54 um^2, perimeter 12.18 um
XDPW1 NB DNW rfwake_diode_pw2dn area=8.65 perim=13.46
XDPW2 NA DNW rfwake_diode_pw2dn area=8.65 perim=13.46
XDPW3 NB DNW rfwake_diode_pw2dn area=7.54 perim=12.18
XDPW4 NA DNW rfwake_diode_pw2dn area=7.54 perim=12.18
* deep n-well to substrate: 24 um x 12 um = 288 um^2, perimeter 72 um
XDDN SUB DNW rfwake_diode_ps2dn area=288 perim=72
* PMOS n-well to substrate: 6.22 um x 17.0 um = 105.7 um^2, perimeter 46.4 um
XDNW SUB VH rfwake_diode_ps2nw area=105.7 perim=46.4
.ends rect_wells_stage
