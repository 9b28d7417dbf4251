* detector_wires: estimated wire loads on the detector's nets until the detector is drawn.
* Plain capacitors to VSS (estimates, not kit devices): about 0.1 fF/um of minimum metal 1 over
* field, with the route lengths expected for a 150 um x 100 um block.
*   VTAP: 150 um between the divider and the comparator (15 fF)
*   NB:   200 um from iref to the comparator's mirrors (20 fF)
*   RDY:  150 um (15 fF); HYS: 150 um back to the divider (15 fF); WAKE: 100 um to the pad (10 fF)
.subckt detector_wires VTAP NB RDY HYS WAKE VSS
CW_VTAP VTAP VSS 15f
CW_NB   NB   VSS 20f
CW_RDY  RDY  VSS 15f
CW_HYS  HYS  VSS 15f
CW_WAKE WAKE VSS 10f
.ends detector_wires
