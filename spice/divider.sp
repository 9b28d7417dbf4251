* divider: VOUT sense string of res_xhigh_po (2 kohm/sq, W = 0.35 um: 7.37 kohm/um), 4-bit trim,
* hysteresis segment, and MIM compensation (design-review finding F10).
* Ports: VOUT VTAP VSS T3 T2 T1 T0 HYS
*   T3..T0: static trim straps (1 = VOUT, 0 = VSS); a 1 shorts its segment, which lowers the
*           bottom resistance and raises the trip. Mid code 1000: ratio VTAP/VOUT = 0.600, so
*           VTAP = VREF (0.600 V) at VOUT = 1.00 V.
*   HYS   : high before the trip (hysteresis segment shorted); the comparator pulls it low once
*           WAKE asserts, adding RH under VTAP so VTAP steps up and the falling trip lies lower.
* String, top to bottom, at mid code before the trip: RTOP 6.40 M | VTAP | RFIX 8.256 M, RH
* (shorted), R8 (shorted), R4, R2, R1 | VSS. Rbot = 8.256 + 7 x 0.192 = 9.60 M, Rtot = 16.0 M
* (75 nA at 1.2 V; 65 nA after the trip with RH in).
* LSB: d(ln Vtrip) = -(1 - 0.6) dRbot/Rbot, so 8 mV at 1.00 V needs 0.02 x Rbot = 192 kohm;
* range: code 0000 -8 LSB (-64 mV), code 1111 +7 LSB (+56 mV).
* Hysteresis: Vfall/Vrise = (1 + RH/Rtot)/(1 + RH/Rbot) = 0.92 (80 mV) for RH = 0.15 Rtot = 2.4 M.
* Lengths: L = R/7375 + 0.06 um (the kit's Leff = L - 0.0592); heads add 2 x 0.11 kohm.
* Mismatch: 4.64 %/sqrt(W*L um^2) a device; the ratio error of RTOP against Rbot is about 0.3 %.
* Trim and hysteresis switches: nfet_01v8_lvt W = 4, L = 0.15 between segment nodes within 0.13 V of
* VSS, so VGS >= 0.71 V at VOUT 0.84 V: about 0.6 kohm at ss_cold, under 1 % of R1 (192 kohm).
* F10: MIM capacitors across RTOP (CT), the fixed bottom part with the trim (CB) and RH (CH) with
* C x R equal (about 1.9 us), so VTAP follows VOUT as a capacitive divider with no RC lag.
.subckt divider VOUT VTAP VSS T3 T2 T1 T0 HYS
XRT  VOUT VTAP VSS sky130_fd_pr__res_xhigh_po W=0.35 L=867.9
XRF  VTAP NH   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1119.5
XRH  NH   N8   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=325.5
XR8  N8   N4   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=208.3
XR4  N4   N2   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=104.2
XR2  N2   N1   VSS sky130_fd_pr__res_xhigh_po W=0.35 L=52.1
XR1  N1   VSS  VSS sky130_fd_pr__res_xhigh_po W=0.35 L=26.1
* switches (drain on the upper node; body at VSS)
XSH  NH   HYS  N8  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS3  N8   T3   N4  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS2  N4   T2   N2  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS1  N2   T1   N1  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XS0  N1   T0   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* compensation, C inversely proportional to R (2 fF/um^2): CT 0.29 pF, CB 0.20 pF, CH 0.78 pF;
* the trim segments (1.3 M at mid code) carry no capacitor: 0.26 us of residual lag
XCT  VOUT VTAP sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCB  VTAP NH   sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9
XCH  NH   N8   sky130_fd_pr__cap_mim_m3_1 W=19.8 L=19.8
.ends divider
