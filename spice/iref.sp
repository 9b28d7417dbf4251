* iref: self-biased nanoamp current reference with start-up and ready flag
.subckt iref VOUT VSS NB RDY

* core
* M2 is eight times M1 (VX about 70 mV). MR (triode) and MD (diode) run at an inversion
* coefficient of about 8, so the unit follows their W/L ratio of 1.5 and not an exponential.
XM1  NB   NB  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM2  NC   NB  NX   VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* cascode on M2, long so that NC sits low enough for M2 at VOUT 0.8 V, ss_cold
XMC  PG   NG  NC   VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* MR, 4 x L 20 (the lvt cards stop at L 20)
XMR0 NX   NG  NR1  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR1 NR1  NG  NR2  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR2 NR2  NG  NR3  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR3 NR3  NG  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* MD, 6 x L 20
XMD0 NG   NG  ND1  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD1 ND1  NG  ND2  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD2 ND2  NG  ND3  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD3 ND3  NG  ND4  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD4 ND4  NG  ND5  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD5 ND5  NG  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* PMOS mirror, W 8 L 16 because its offset enters VX one to one
XMP1 P1   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=16 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP2 P2   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=16 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP3 P3   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=16 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQ1 NB   PC  P1   VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQ2 PG   PC  P2   VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQ3 NG   PC  P3   VOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* cascode bias, a weak diode on half a unit
* At low VOUT it starves first and PC falls to VSS, so the cascodes become closed switches.
XMPB PC  PC  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNB PC  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* start-up
* S low turns on the injectors MSA (into NB) and MSB (into NG). MS2, one unit of the loop's
* current, pulls S up against the leakage sink XSL, the diode stack XSK and the sink XSN.
* XSN is a fortieth of M1 on purpose. At a tenth it held S low for good after a VOUT step to
* 1.5 V or more at ff_hot, since M1 carries the injected current too.
XMS2 S   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN0 S   NB  SN1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSN1 SN1 NB  SN2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSN2 SN2 NB  SN3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSN3 SN3 NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK1 S   S   SK1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK2 SK1 SK1 SK2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK3 SK2 SK2 SK3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK4 SK3 SK3 SK4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK5 SK4 SK4 SK5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSK6 SK5 SK5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSL  S   VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 m=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
XCS  S   VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* MSA W 0.84 lifts NB harder, so PG falls sooner at ss_cold
XMSA NB  S   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2 nf=1 as=0.24 ad=0.24 ps=2.42 pd=2.42
* MSB is two devices in series, because one leaked 0.4 to 0.6 nA into NG at ff_hot while off
XMSB SB  S   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSC NG  S   SB  VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ready flag
* One unit through a replica of the NG branch (MRP, MRQ into the stack XRD), mirrored by XZN into
* Z against 0.72 of a unit (MZP, MZQ). Z falls, and RDY rises, once the replica carries more.
* MZP and MZQ are W 4.8 because the lvt PMOS bins below W 7 carry more per um (W 5 is a bin edge).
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
XMZP ZP   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4.8 L=16 nf=1 as=1.39 ad=1.39 ps=10.18 pd=10.18
XMZQ Z    PC  ZP  VOUT sky130_fd_pr__pfet_01v8_lvt W=4.8 L=4 nf=1 as=1.39 ad=1.39 ps=10.18 pd=10.18
* RDY held low during the start-up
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
* CZ holds Z high through a fast VOUT edge
XCZ  VOUT Z   sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* RDY inverter, standard-VT NMOS so that Z's low level (about 0.1 V) leaves it off
XI1P RDY  Z   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XI1N RDY  Z   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends iref
