* limiter: shunt clamp on VOUT, biased from VOUT alone
.subckt limiter VOUT VSS

* onset, two diode drops
* upper drop hvt, which puts the onset 75 mV higher, near 1.6 V; W 1 because
* W 0.42 to 0.55 at L 8 to 20 falls in model bins that fail at ss or ff
XM1 P P VOUT VOUT sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* lower drop W 0.64 L 20 for the onset, also clear of the W 0.42 to 0.55 bin
XM2 P P VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=20 nf=1 as=0.19 ad=0.19 ps=1.86 pd=1.86

* mirror gain 7 into RG
* Gain 7 keeps 0.5 mA below 1.85 V with ss and the passives low (gain 6 gave 1.861 V), and
* the sense branches (about 0.1 uA at the onset) below the 0.2 uA foot.
XM3 G P VOUT VOUT sky130_fd_pr__pfet_01v8_hvt W=1 L=20 nf=1 m=7 as=0.29 ad=0.29 ps=2.58 pd=2.58
* RG, about 5.9 Mohm, so that 90 nA lifts G to the clamp's 0.55 V
* ngspice drops res_xhigh_po's temperature coefficient; 10% of RG moves the onset by about 7 mV.
XRG1 G  R1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG2 R1 R2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG3 R2 R3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG4 R3 R4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG5 R4 R5 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG6 R5 R6 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG7 R6 R7 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100
XRG8 R7 VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=100

* clamp, standard VT for more gain at the onset and less leakage at 70 C
* W 50 for 0.5 mA below 1.85 V at ss_cold; L 0.5 for leakage at 1.2 V, 70 C
XMC VOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=10 as=14.5 ad=14.5 ps=15.8 pd=5.8

* feed-forward, top plate on G
* Without CF the phase margin is negative. Note that CF turns the clamp on while VOUT rises faster
* than about 26 mV/us, so a larger CF slows a cold start; 3.6 pF keeps 51 deg at ss, passives low.
XCF G VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2
.ends limiter
