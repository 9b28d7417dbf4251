* parasitics: the project's copies of the kit's well diodes for rect, each change with its reason.
*
* The kit's pw2dn and ps2dn cards have two defects in ngspice-45, fixed in their copies:
* - fcs is unset (0.5), and a level-3 diode driven forward past fcs x php (0.267 V at 27 C for
*   pw2dn) stops any transient with "timestep too small". fcs 0.95 lies above fc (0.5) and runs.
*   Below the knee the capacitance is the kit's.
* - rs is 900e-12, which ngspice divides by the area in um^2 (about 1e-10 ohm). It quantises the
*   forward current of 8.65 um^2 into steps of 2^-20 A (0 A at 0.55 V, 0.95 uA at 0.60 V,
*   1.9 uA at 0.65 V, where rs 0 gives 52 nA, 0.31 uA and 1.9 uA). rs is 0 here. The p-well's
*   physical resistance is of order 100 ohm and drops under 0.1 mV at the currents in rect.
* Everything else, the corner switches included, is the kit's card.
* c scales cj and cjsw: 1 is the kit's junction, 0 its current alone, for an overlay whose
* capacitance the layout's extraction already holds.
* Copies: rfwake_diode_pw2dn, rfwake_diode_ps2dn, rfwake_diode_ps2nw; area in um^2, perim in um.

* p-well to deep n-well
* From the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (combined models, diode models).
.subckt rfwake_diode_pw2dn a c area=1 perim=1 c=1
Djunction a c rfwake_diode_pw2dn_model area = {area} pj = {perim}
.model rfwake_diode_pw2dn_model d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12*c}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj*c}
+ mjsw = 0.23357
+ php = 0.5348
+ fcs = 0.95
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends rfwake_diode_pw2dn

* substrate to deep n-well
* From the kit's sky130_fd_pr__model__parasitic__diode_ps2dn (combined models, diode models).
.subckt rfwake_diode_ps2dn a c area=1 perim=1 c=1
Djunction a c rfwake_diode_ps2dn_model area = {area} pj = {perim}
.model rfwake_diode_ps2dn_model d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_dnw_sub_cj*1e-12*c}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj*c}
+ mjsw = 0.20024
+ php = 0.5348
+ fcs = 0.95
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 1.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends rfwake_diode_ps2dn

* substrate to n-well
* From the kit's sky130_fd_pr__model__parasitic__diode_ps2nw (ngspice library, parasitic diode
* models). The combined models hold no such card, so its cj and cjsw take the combined
* parameters' n-well junction corner values (sw_nw_pw_cj and sw_func_nw_pw_cj) in place of the
* ngspice library's own multipliers, which the signoff header does not load. At tt the two agree
* within 1.1% (cjsw), at ss and ff the sidewall differs by about 9%. fcs and rs stay the kit's.
* Its rs (900 ohm um^2 over the area, 8.5 ohm for a stage's n-well) is a real series resistance,
* and an n-well in rect sits at its stage's high rail, so it never reaches the forward knee.
.subckt rfwake_diode_ps2nw a c area=1 perim=1 c=1
Djunction a c rfwake_diode_ps2nw_model area = {area} pj = {perim}
.model rfwake_diode_ps2nw_model d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_nw_pw_cj*1e-12*c}
+ mj = 0.4509
+ pb = 0.5348
+ cjsw = {5.822e-010*1e-6*sw_func_nw_pw_cj*c}
+ mjsw = 0.2433
+ php = 0.5348
+ cta = 0.00165
+ ctp = 0.0008
+ tpb = 0.0022563
+ tphp = 0.00165
+ js = 4.21e-018
+ jsw = 4.94e-018
+ n = 1.0791
+ rs = 900
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = 16.848
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 5.2
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends rfwake_diode_ps2nw
