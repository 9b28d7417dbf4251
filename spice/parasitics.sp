* parasitics: the project's copies of the kit's well diodes, changed only where marked
* c scales cj and cjsw: 1 gives the kit's junction, 0 its current alone beside an extraction

* p-well to deep n-well, from the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (combined
* models, diode models)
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
* fcs 0.95 in place of the kit's unset 0.5: driven forward past fcs x php, the kit's card stops
* an ngspice-45 transient with "timestep too small". Below the knee the capacitance is the kit's.
+ fcs = 0.95
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
* rs 0 in place of 900e-12, which ngspice divides by the area in um^2 and which then quantises
* the forward current in steps of 2^-20 A. The well's real resistance drops under 0.1 mV here.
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

* substrate to deep n-well, from the kit's sky130_fd_pr__model__parasitic__diode_ps2dn (combined
* models, diode models)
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
* fcs and rs changed as in pw2dn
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

* substrate to n-well, from the kit's sky130_fd_pr__model__parasitic__diode_ps2nw (ngspice
* library, parasitic diode models)
.subckt rfwake_diode_ps2nw a c area=1 perim=1 c=1
Djunction a c rfwake_diode_ps2nw_model area = {area} pj = {perim}
.model rfwake_diode_ps2nw_model d
+ level = 3
+ tlevc = 1
+ area = 1e12
* cj and cjsw on the combined parameters' n-well corners (sw_nw_pw_cj, sw_func_nw_pw_cj), because
* the signoff header does not load the ngspice library's multipliers; the sidewall differs from
* the library's by 1.1% at tt and about 9% at ss and ff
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
* rs and fcs are the kit's, since an n-well in rect sits at its high rail and never reaches the knee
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
