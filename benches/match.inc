* match.inc: the off-core L-match of one 50 ohm port, placed on RFP and on RFN
* tuned to the extracted core at tt (make match_input), one match for every row and corner
.subckt rf_match SRC RECT GND cm_scale=1
* Q 4.500 from Rin 1063 ohm at -10 dBm, VOUT 0.53 V, so 37.54 nH
Lm  SRC  NLM 37.5n
* inductor loss at Q_L 30
RLm NLM  RECT 7.50
* a little below Ct - Cin = 0.2235 pF (Cin 0.483 pF); 0.20, 0.22 and 0.24 pF gave 49.2, 49.0
* and 48.4 uA at 0.47 V, ss_cold at 70 C
Cm  RECT GND {0.22p*cm_scale}
.ends rf_match
