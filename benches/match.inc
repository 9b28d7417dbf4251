* match.inc: the off-core L-match of one 50 ohm port, placed on RFP and on RFN
* tuned to the extracted core at tt (make match_input), one match for every row and corner
.subckt rf_match SRC RECT GND cm_scale=1
* Q 4.656 from Rin 1134 ohm at -10 dBm, VOUT 0.49 V, so 38.84 nH
Lm  SRC  NLM 38.9n
* inductor loss at Q_L 30
RLm NLM  RECT 7.77
* where the forced point's current peaks, a little below Ct - Cin = 0.291 pF (Cin 0.394 pF)
Cm  RECT GND {0.28p*cm_scale}
.ends rf_match
