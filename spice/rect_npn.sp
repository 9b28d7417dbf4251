* rect_npn: the vertical npn of every DTMOS in rect, an overlay so that LVS sees drawn devices only

* The kit's sky130_fd_pr__npn_05v5_W1p00L1p00 (combined models, bipolar models) per um^2 of
* emitter, its mismatch scaled by area in place of the kit's mult. Every term but the junction
* capacitance is the kit's. The Q element keeps the kit's instance name, so the benches' saved
* collector currents keep theirs.
.subckt rect_npn_transport c b e s area=1
.param dkisnpn1x1 = 8.7913e-01
+ dkbfnpn1x1 = 9.8501e-01
+ var_is = {1/sw_func_rdn**2*(1+1.58*sw_mm_npn_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(area))}
+ var_bf = {(sw_func_pw_rs*sw_pw_rs_mc)**2.2*(1+1.05*sw_mm_npn_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(area))}
+ var_ise = {1-sw_mm_npn_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(area)}

Qsky130_fd_pr__npn_05v5_W1p00L1p00 c b e s rect_npn_transport_model area={area}

.model rect_npn_transport_model npn level = 1
+ tref = 30

* junction capacitance
* cjc, cje and cjs are 0 because rect holds these junctions already (the kit's 17.3, 5.5 and
* 30 fF a unit would count them twice).
+ dcap = 2
+ cjc = 0
+ cje = 0
+ cjs = 0
+ fc = 0.5 mjc = 0.33982 mje = 0.44
+ mjs = 0.49 vjc = 0.58758 vje = 0.729 vjs = 0.5348
+ xcjc = 1

* transit time, the kit's (the MOS diodes carry no diffusion charge)
+ itf = '2.6e-03+4e-3' ptf = 20 tf = '7.24041e-011+2e-11'
+ tr = 0 vtf = '0.5+0.2' xtf = '2.0-0.9'

* noise
+ af = 1.523963 kf = 6.1811298e-11

* DC
+ is = '4.5584e-018*dkisnpn1x1*var_is'
+ bf = '39.28*dkbfnpn1x1*var_bf'
+ ise = '3.2947e-016*var_ise'
+ vaf = '100 / var_bf'
+ subs = 1 rb = 602.54 re = 30
+ irb = 7.4e+020 rc = 320.4 rbm = 0
+ nf = 1.0394 ikf = 0.00083757
+ ne = 1.792 ns = 1.0 br = 1 ibc = 0
+ iss = 0 nr = 0.8976 var = 0 ikr = 3.679e-07
+ nkf = 0.5 isc = 0 nc = 2

* temperature
+ xtb = 0 xti = 1.0713 eg = 1.188 gap1 = 0
+ gap2 = 0 ctc = 0
+ cte = 0 cts = 0 tlev = 0 tlevc = 0
+ tvjc = 0 tvje = 0 tvjs = 0
+ tis1 = 0 tise1 = 0 tisc1 = 0
+ tnf1 = 4.208e-005 tnr1 = -0.0011234 tne1 = 0 tnc1 = 0
+ tbf1 = 0.00776 tbr1 = 0 tiss1 = 0 tvaf1 = 0
+ tvar1 = 0 tikf1 = -0.0074 tikr1 = 0 tns1 = 0
+ trb1 = 0 trc1 = 0 tre1 = 0 tirb1 = 0
+ tmjc1 = 0 tmje1 = 0 tmjs1 = 0
+ ttf1 = 0 titf1 = 0 ttr1 = 0 tis2 = 4e-012
+ tise2 = 0 tisc2 = 0 tnf2 = -3.372e-007
+ tnr2 = -2.274e-006
+ tne2 = 0 tnc2 = 0 tbf2 = 6.48e-006 tbr2 = 0
+ tiss2 = 0 tvaf2 = 0 tvar2 = 0 tikf2 = 4e-005
+ tikr2 = 0 tns2 = 0 trb2 = 0 trc2 = 0
+ tre2 = 0 tirb2 = 0 tmjc2 = 0
+ tmje2 = 0 tmjs2 = 0 ttf2 = 0
.ends rect_npn_transport

* Transport only. The junctions are rect's own: the MOS source and drain diodes (n+ to p-well),
* pw2dn and ps2dn. The base current duplicates the MOS diodes' DC current, an error towards loss
* of about 0.1 uA (0.2% of the output at -10 dBm, ff_hot).
.subckt rect_npn VSS R1 R2
+ A1 B1 NA1 NB1 DNW1
+ A2 B2 NA2 NB2 DNW2
+ A3 B3 NA3 NB3 DNW3
* one instance a device terminal, because m copies share one mismatch draw; area = AS or AD in
* rect, both fingers of a main NMOS together

* stage 1
XQ1mn1d DNW1 NB1 A1 VSS rect_npn_transport area=1.65
XQ1mn1s DNW1 NB1 VSS VSS rect_npn_transport area=3.1
XQ1mn2d DNW1 NA1 B1 VSS rect_npn_transport area=1.65
XQ1mn2s DNW1 NA1 VSS VSS rect_npn_transport area=3.1
XQ1msn1d DNW1 NB1 NA1 VSS rect_npn_transport area=1.4616
XQ1msn1s DNW1 NB1 VSS VSS rect_npn_transport area=1.4616
XQ1msn2d DNW1 NA1 NB1 VSS rect_npn_transport area=1.4616
XQ1msn2s DNW1 NA1 VSS VSS rect_npn_transport area=1.4616

* stage 2
XQ2mn1d DNW2 NB2 A2 VSS rect_npn_transport area=1.65
XQ2mn1s DNW2 NB2 R1 VSS rect_npn_transport area=3.1
XQ2mn2d DNW2 NA2 B2 VSS rect_npn_transport area=1.65
XQ2mn2s DNW2 NA2 R1 VSS rect_npn_transport area=3.1
XQ2msn1d DNW2 NB2 NA2 VSS rect_npn_transport area=1.4616
XQ2msn1s DNW2 NB2 R1 VSS rect_npn_transport area=1.4616
XQ2msn2d DNW2 NA2 NB2 VSS rect_npn_transport area=1.4616
XQ2msn2s DNW2 NA2 R1 VSS rect_npn_transport area=1.4616

* stage 3
XQ3mn1d DNW3 NB3 A3 VSS rect_npn_transport area=1.65
XQ3mn1s DNW3 NB3 R2 VSS rect_npn_transport area=3.1
XQ3mn2d DNW3 NA3 B3 VSS rect_npn_transport area=1.65
XQ3mn2s DNW3 NA3 R2 VSS rect_npn_transport area=3.1
XQ3msn1d DNW3 NB3 NA3 VSS rect_npn_transport area=1.4616
XQ3msn1s DNW3 NB3 R2 VSS rect_npn_transport area=1.4616
XQ3msn2d DNW3 NA3 NB3 VSS rect_npn_transport area=1.4616
XQ3msn2s DNW3 NA3 R2 VSS rect_npn_transport area=1.4616
.ends rect_npn
