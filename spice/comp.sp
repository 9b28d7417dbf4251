* comp: hysteretic comparator, enable logic and open-drain WAKE driver.
* Ports: VOUT VSS VREF VTAP NB RDY HYS WAKE
*   VTAP > VREF (VOUT above the trip) and enabled -> HYS low (divider adds its hysteresis
*   segment) and WAKE pulled low (asserted). Disabled (RDY low, or VREF below about 0.4 V or
*   floating) -> HYS high (pre-trip) and WAKE released (design-review finding F5).
* Unit current: NB is the gate of iref's NMOS unit (W/L = 2/8, about 10 nA at tt); every bias
* here is a ratio of that unit, so all static currents are bounded (no crowbar at nA).
* Static current at 1.2 V: PB 1 + tail 4 + second stage 2 + enable 0.25 units + VREF pull-down
* (0.05 unit) = about 7.3 units, about 72 nA at tt with iref's 10 nA unit (budget 200 nA).
* Headroom at VOUT 0.84 V, ss_cold (F4; lvt PMOS throughout):
*   input branch: VSG(MPL) 0.45 + VDS(MI) 0.10 + VDS(tail) 0.10 with the tail node at
*                 VREF - VGS(MI) = 0.6 - 0.35 = 0.25 V: 0.45 + (0.84 - 0.45 - 0.25) + 0.25 = 0.84,
*                 the input pair keeps VDS 0.14 V, the tail 0.25 V (both > 4 UT)
*   second stage: VSG(MP5) up to 0.84 V against the 2-unit sink MN5 (VDSsat 0.10 V)
*   PB branch:    VSG(MPB) 0.45 + VDS(MNB) 0.39 V
*   enable stack: MNV and MNR in series, 2 x 0.05 V at nA, under the 0.25-unit source MPE2
.subckt comp VOUT VSS VREF VTAP NB RDY HYS WAKE
* ---- PMOS bias PB: one unit mirrored from NB into a diode-connected lvt PMOS
XMNB  PB  NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPB  PB  PB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=12 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* ---- first stage: NMOS pair at VREF's 0.6 V common mode, tail 4 units (about 40 nA at tt),
* wide pair (W 4, L 2) for gm in weak inversion and a small offset; lvt PMOS mirror load
XMT   NT  NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMIP  O1  VTAP NT  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMIN  D1  VREF NT  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPL1 D1  D1  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPL2 O1  D1  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* ---- second stage: PMOS common source against a 2-unit sink: D high = VTAP above VREF.
* Its current is bounded by the sink in both states. MP5 is narrow and long (W 0.42 L 4): with
* VTAP below VREF, O1 sits only 0.03 to 0.1 V below VOUT, and at ff_hot (lvt PMOS VSG about 0.2 V
* at nA) a W 1 L 0.5 device there out-pulled a 1-unit sink and raised D (false wake, startup bench).
XMP5  D   O1  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMN5  D   NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ---- enable: NE low only with RDY high AND VREF valid. MNV (regular-VT nfet_01v8, long) is the
* NMOS gated by VREF in the enable path: against the 0.25-unit source MPE2 it pulls NE low for
* VREF above about 0.45 V and lets it go high below about 0.4 V. MPE1 (gate RDY) holds NE high
* while RDY is low, when the loop and so PB may be off.
XMPE1 NE  RDY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPE2 NE  PB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNV  NE  VREF NV  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNR  NV  RDY VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* long-channel pull-down on VREF (0.05 unit, about 1 nA: 0.1 mV across the 100 kohm source):
* a floating VREF reads low and disables WAKE
XMPD  VREF NB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* EN = not NE (NE sits at a rail in both states: plain inverter)
XIEP  EN  NE  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIEN  EN  NE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- HYS = not (D and EN), current-limited NAND: the D pull-up through a 2-unit PMOS source
* (MHL), the pull-down stack through a 2-unit NMOS sink (MHS), so D's slow edge draws no more
* than 2 units. MHE, gate EN, pulls HYS high directly while disabled (no path down then: MHNE off).
XMHE  HYS EN  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHL  NHP PB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=2 L=12 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMHD  HYS D   NHP  VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHND HYS D   NHN  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHNE NHN EN  NHS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHS  NHS NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ---- WAKE gate WG = not HYS (plain inverter: HYS moves at rail levels within about 0.5 us)
XIWP  WG  HYS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIWN  WG  HYS VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- WAKE: open drain, 5 V device (F6: the released line sits at the pull-up, up to 1.98 V).
* Sized for VOL <= 0.2 VPU with 47 kohm from 1.62 V at VOUT 0.9 V, ss_cold (27.6 uA at
* VDS 0.32 V with VGS 0.9 V): 6 x 16 um (W 16 stays in a bin the kit fits at every corner;
* one 16 um device gives 1.05 V there, 8 x 16 um 0.056 V in a DC check at ss, 0 C).
XMW   WAKE WG VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=1 m=6 as=4.64 ad=4.64 ps=32.6 pd=32.6
.ends comp
