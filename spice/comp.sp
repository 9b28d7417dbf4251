* comp: hysteretic comparator, enable and open-drain WAKE driver
.subckt comp VOUT VSS VREF VTAP NB RDY HYS WAKE

* PMOS bias, one unit from NB
* headroom at VOUT 0.84 V, ss_cold: VSG(MPB) 0.45 + VDS(MNB) 0.39 V
XMNB  PB  NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPB  PB  PB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=12 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first stage, tail 4 units
* wide pair for weak-inversion gm and a small offset
* headroom at VOUT 0.84 V, ss_cold: VSG(MPL) 0.45 + VDS(MI) 0.14 + tail 0.25 V
XMT   NT  NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMIP  O1  VTAP NT  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMIN  D1  VREF NT  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPL1 D1  D1  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPL2 O1  D1  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage, 2-unit sink (D high with VTAP above VREF)
* MP5 is narrow and long because O1 sits only 30 to 100 mV below VOUT while released, and a
* W 1 L 0.5 device there out-pulled a 1-unit sink at ff_hot (false wake).
* headroom at VOUT 0.84 V, ss_cold: VSG(MP5) up to 0.84 V over VDSsat(MN5) 0.10 V
XMP5  D   O1  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMN5  D   NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* enable, NE low with RDY high and VREF valid
* MNV, standard VT and long, lets NE go high for VREF below about 0.4 V against the 0.25-unit MPE2
* headroom at VOUT 0.84 V, ss_cold: MNV and MNR 2 x 0.05 V under MPE2
XMPE1 NE  RDY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPE2 NE  PB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNV  NE  VREF NV  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNR  NV  RDY VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* VREF pull-down, 0.05 unit (0.1 mV across 100 kohm), so a floating VREF disables WAKE
XMPD  VREF NB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* EN inverter
XIEP  EN  NE  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIEN  EN  NE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* HYS = not (D and EN)
* MHL and MHS limit the NAND to 2 units while D moves slowly through mid-rail.
XMHE  HYS EN  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHL  NHP PB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=2 L=12 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMHD  HYS D   NHP  VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHND HYS D   NHN  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHNE NHN EN  NHS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHS  NHS NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* WAKE gate inverter
XIWP  WG  HYS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIWN  WG  HYS VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* WAKE, open drain, 5 V device for a released line at up to 1.98 V
* 6 x 16 um for VOL <= 0.2 VPU with 47 kohm at VOUT 0.9 V, ss_cold; W 16 stays in a bin that
* runs at every corner
XMW   WAKE WG VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=1 m=6 as=4.64 ad=4.64 ps=32.6 pd=32.6
.ends comp
