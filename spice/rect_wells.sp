* rect_wells: the well junctions of rect as drawn, an overlay beside rect_npn
.include spice/parasitics.sp

.subckt rect_wells VSS R1 R2 VOUT NA1 NB1 DNW1 NA2 NB2 DNW2 NA3 NB3 DNW3
Xs1 NA1 NB1 DNW1 R1   VSS rect_wells_stage
Xs2 NA2 NB2 DNW2 R2   VSS rect_wells_stage
Xs3 NA3 NB3 DNW3 VOUT VSS rect_wells_stage
.ends rect_wells

.subckt rect_wells_stage NA NB DNW VH SUB
* Current only (c=0): Magic extracts no well diode, but it does extract each well's capacitance.

* p-wells, main NMOS 2.63 x 7.10 um, sub-circuit NMOS 2.11 x 6.83 um
XDPW1 NB DNW rfwake_diode_pw2dn area=18.673 perim=19.46 c=0
XDPW2 NA DNW rfwake_diode_pw2dn area=18.673 perim=19.46 c=0
XDPW3 NB DNW rfwake_diode_pw2dn area=14.411 perim=17.88 c=0
XDPW4 NA DNW rfwake_diode_pw2dn area=14.411 perim=17.88 c=0

* deep n-well with its n-well ring, 14.94 x 10.05 um
XDDN SUB DNW rfwake_diode_ps2dn area=150.147 perim=49.98 c=0

* PMOS n-well, 9.06 x 17.84 um
XDNW SUB VH rfwake_diode_ps2nw area=161.63 perim=53.8 c=0
.ends rect_wells_stage
