* iref: self-biased nanoamp current reference with start-up and ready flag (the architecture,
* iref; design-review findings F4, F5). lvt devices throughout the core (F4), no resistor.
* Ports: VOUT VSS NB RDY
*   NB  : gate of the NMOS unit sink (W 2 L 8); one unit is about 12 nA at tt (11.5 nA ss_cold,
*         16.3 nA ff_hot), flat within about 3 % from VOUT 0.8 to 1.9 V at every corner.
*   RDY : VOUT-rail level, high once a replica of the core's NG branch has headroom (see the flag
*         below). It no longer marks 90 % of the core's current.
* Supply current (DC, tt): 62.0 nA at VOUT 1.9 V, 60.1 nA at 1.2 V (3 units in the core, half a
* unit for the cascode bias, about two units for the flag, the start-up's sink current).
* Headroom at VOUT 0.84 V, ss_cold (DC operating point of this cell alone), top to bottom:
*   M1 branch: VDS(MP1) 0.16 + VDS(MQ1) 0.28 + VGS(M1) 0.41                          = 0.84 V
*   M2 branch: VSG(MP2) 0.53 (MP2 0.16 + MQ2 0.38) + VDS(MC) 0.15 + VDS(M2) 0.11 + VX 0.05 = 0.84 V
*   NG branch: VDS(MP3) 0.15 + VDS(MQ3) 0.12 + VGS(MD stack) 0.57                     = 0.84 V
*   PC branch: VSG(MPB) 0.66 + VDS(MNB) 0.18 (starves first below about 0.8 V, harmlessly)
*   Every core device keeps VDS >= 0.1 V (4 UT) there; the core current reaches 90 % of its
*   1.9 V value at VOUT 0.72 V (ss_cold), 0.67 V (tt), 0.66 V (ff_hot) in DC sweeps.
.subckt iref VOUT VSS NB RDY
* ---- core: M1 (diode, NB) and M2 (4 x M1) in weak inversion; MR (two long lvt NMOS in series, in
* triode) degenerates M2, and its gate NG comes from MD (three long diode-connected lvt NMOS in
* series) carrying one unit. M1 sets VX = n*UT*ln(4) (about 50 mV) across MR; MD and MR settle in
* moderate inversion, where I ~ mu*Cox*(W/L)*UT^2: no threshold voltage and no resistor in the
* current (res_xhigh_po excluded: ngspice drops its temperature coefficient). About 12 nA a unit
* at tt, 11.5 nA ss_cold, 16.3 nA ff_hot (DC sweeps, VOUT 1.9 V).
XM1  NB  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM2  NC  NB  NX  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* MC: NMOS cascode on M2, gate NG: holds M2's drain at NC (about 0.15 to 0.18 V) whatever VOUT
* does, so M2's DIBL does not move VX (line regulation). W 2 L 1: NC low enough for M2 (VDS about
* 0.1 V) and for the branch's headroom.
XMC  PG  NG  NC  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRA NX  NG  NR  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=12 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMRB NR  NG  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=12 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDA NG  NG  ND1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=12 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDB ND1 NG  ND2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=12 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDC ND2 NG  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=12 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- lvt PMOS mirror (F4), W 4 L 8: wide for a low VSG (0.40 V tt, 0.53 V ss_cold at 0.8 V) and
* for matching; each with a low-voltage cascode MQ (W 8 L 4, gate PC) so that every mirror
* device sees the same VDS (about 0.16 V) at any VOUT: the mirror error that would move VX goes.
XMP1 P1  PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP2 P2  PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP3 P3  PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMQ1 NB  PC  P1  VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQ2 PG  PC  P2  VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQ3 NG  PC  P3  VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* cascode bias PC: a weak lvt PMOS diode (W/L 0.021, 100 times below MQ's) on half a unit (MNB),
* so VSG(MPB) - VSG(MQ) sets VDS(MP) to about 0.16 V. At low VOUT this branch starves first and PC
* falls to VSS; the cascodes then act as closed switches and the mirror keeps working.
XMPB PC  PC  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNB PC  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* ---- start-up. S is pulled up by MS2, a one-unit PMOS copy of the loop current, and pulled down
* by an always-on sink: XSL, a wide lvt NMOS held off (VGS = 0; its leakage, 6 pA at ss_cold, 0.1
* nA at tt, 3.4 nA at ff_hot 1.9 V, far below the 11 to 16 nA of MS2 when running), in parallel
* with a stack of six diode-connected lvt NMOS (W 0.42 L 8, exponential in S: a few pA at 1.2 V).
* Running: MS2 holds S at VOUT, the injectors MSA/MSB (gate S) are off (VSG about 0), and the
* start-up draws only the sink's current. Loop off: MS2 carries only leakage, the sink pulls S low
* and MSA injects into NB and MSB into NG (both are needed: NG biases MC and MR) until the loop's own
* current lifts S. CS holds S low while VOUT rises fast (injector gates couple S to VOUT). A gate-
* at-VOUT sink was too strong: 4 x (0.42/20) nfet_01v8 draws 35 nA at VOUT 0.8 V and 0.8 uA at
* 1.9 V (tt), so no feasible length gives sub-nA at 0.8 V with a bounded draw at 1.9 V.
* Held start (VOUT held at 0.9 V, the loop and S set to the off state): within 10 % of the final
* current after 0.91 ms (tt), 7.7 ms (ss_cold, the sink's 6 pA discharging S), 15 us (ff_hot).
XMS2 S   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSK1 S   S   SK1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK2 SK1 SK1 SK2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK3 SK2 SK2 SK3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK4 SK3 SK3 SK4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK5 SK4 SK4 SK5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK6 SK5 SK5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSL  S   VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 m=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
XCS  S   VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMSA NB  S   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSB NG  S   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- ready flag RDY (F5): a headroom replica of the core's NG branch and a current comparator.
* The replica is that branch at one unit (MRP W 8 L 16, MRQ W 8 L 4, gate PC) into MDR, a stack of
* twelve diode-connected lvt NMOS (W 0.42, 12 x L 7.5 = 90 um, 2.5 times MD's current density), so
* Y sits above NG. MZN (the same stack, gates at Y) mirrors the replica's current into Z against
* MZP/MZQ, a 7/8 copy (W 7): Z is pulled low (RDY high) while the replica carries more than 7/8 of
* its unit.
* MRP and MZP are L 16 so that their threshold mismatch (about 1 mV each) stays well inside the 1/8
* margin. With the former half-unit pair (W 2 and W 1.75, L 8) a 5 mV difference left RDY low at
* VOUT 0.80 V in 5 of 30 draws. The price: with the L 16 pair the flag rises well before the core
* reaches 90 % (startup bench, 1 s ramp: RDY at 0.60 / 0.64 / 0.59 V at tt / ss_cold / ff_hot, the
* reference's 90 % at 0.69 / 0.73 / 0.71 V). An L 8 pair (W 4, W 3.5) rose with the core at 91 % at
* tt on a 10 ms ramp, but matches only 1.4 times better than the old pair. The reference's own current spreads from
* 0.3 to 33 nA over the 30 draws at tt, so no replica offset marks 90 % and is also high by 0.80 V
* in every draw.
* On the 1 ms ramp RDY rises at 0.650 / 0.745 / 0.605 V: Y carries about 0.3 pF of gate, charged
* from one unit. The former stacks put 1.5 pF on Y from half a unit, and RDY rose at 0.84 to 0.95 V.
* With the loop off (S low) MZU holds Z at VOUT and MZS opens the pull-down: RDY low. CZ (to
* VOUT) holds Z high through a fast VOUT edge. Z sits within 0.18 V of a rail in both states; the
* inverter's NMOS is a standard-Vt nfet_01v8 so that Z's low level (0.13 to 0.18 V) leaves it off.
XMRP RP   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=16 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMRQ Y    PC  RP  VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRD0  Y    Y RD1  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD1  RD1  Y RD2  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD2  RD2  Y RD3  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD3  RD3  Y RD4  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD4  RD4  Y RD5  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD5  RD5  Y RD6  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD6  RD6  Y RD7  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD7  RD7  Y RD8  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD8  RD8  Y RD9  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD9  RD9  Y RD10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD10 RD10 Y RD11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRD11 RD11 Y VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMZP ZP   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=7 L=16 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
XMZQ Z    PC  ZP  VOUT sky130_fd_pr__pfet_01v8_lvt W=7 L=4 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
XMZU Z    S   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMZS Z    S   ZS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN0  ZS   Y ZN1  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN1  ZN1  Y ZN2  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN2  ZN2  Y ZN3  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN3  ZN3  Y ZN4  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN4  ZN4  Y ZN5  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN5  ZN5  Y ZN6  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN6  ZN6  Y ZN7  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN7  ZN7  Y ZN8  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN8  ZN8  Y ZN9  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN9  ZN9  Y ZN10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN10 ZN10 Y ZN11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XZN11 ZN11 Y VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=7.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCZ  VOUT Z   sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XI1P RDY  Z   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI1N RDY  Z   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends iref
