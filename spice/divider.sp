* divider: VOUT sense string with 4-bit trim, hysteresis segment and MIM compensation
.subckt divider VOUT VTAP VSS T3 T2 T1 T0 HYS

* string, res_xhigh_po W 0.35: L = R / (7.375 kohm/um) + 0.06 um for the kit's Leff
* RTOP 6.40 M over 9.60 M at mid code before the trip, so VTAP/VOUT = 0.600
XRT  VOUT VTAP VSS sky130_fd_pr__res_xhigh_po W=0.35 L=867.9
XRF  VTAP NH   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1119.5
* hysteresis, 2.4 M (0.15 of the string) for 80 mV
XRH  NH   N8   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=325.5
* trim, 8, 4, 2 and 1 x 192 kohm (about 8 mV at VOUT near mid code)
XR8  N8   N4   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=208.3
XR4  N4   N2   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=104.2
XR2  N2   N1   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=52.1
XR1  N1   VSS  VSS sky130_fd_pr__res_xhigh_po W=0.35 L=26.1

* switches, drain on the upper node
* W 4 L 0.15: about 0.6 kohm at VOUT 0.84 V, ss_cold, under 1% of R1
XSH  NH   HYS  N8  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS3  N8   T3   N4  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS2  N4   T2   N2  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS1  N2   T1   N1  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS0  N1   T0   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* compensation, C x R equal (about 1.9 us) so that VTAP has no RC lag
* The trim segments carry no capacitor, which leaves 0.26 us of lag at mid code.
XCT  VOUT VTAP sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCB  VTAP NH   sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9
XCH  NH   N8   sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8
.ends divider
