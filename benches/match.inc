* match.inc: the off-core L-match of one 50 ohm port (used twice: RFP and RFN).
* One match for every row, power and corner (design-review finding F9), designed for ff_hot,
* the corner with the lowest efficiency at -10 dBm.
*
* Design arithmetic (f = 954 MHz, w = 2 pi f = 5.994e9 rad/s):
*   Rectifier input, port A, parallel form, from the fundamental of the port voltage and of the
*   current into the rectifier (the wire load included), at the -10 dBm / 10 kohm point, VOUT
*   forced near the crossing, with this match (forced points of 1,200 cycles):
*     ff_hot:  Rin 1073 ohm, Cin 0.344 pF (VOUT 0.45 V)
*     tt:      Rin 1143 ohm, Cin 0.322 pF (VOUT 0.47 V)
*     ss_cold: Rin 1228 ohm, Cin 0.319 pF (VOUT 0.46 V)
*   Design input, ff_hot:
*     R  = 1073 ohm, Cin = 0.344 pF
*   Low-pass L-match from 50 ohm up to R:
*     Q  = sqrt(R / 50 - 1)           = sqrt(21.46 - 1) = 4.52
*     L  = Q x 50 / w                 = 226 / 5.994e9   = 37.7 nH, taken as 37.5 nH
*     RL = w L / Q_L, Q_L = 30        = 224.8 / 30      = 7.49 ohm (the inductor's series loss)
*     Ct = Q / (w R)                  = 0.703 pF        (total shunt capacitance at the rectifier)
*     Cm = Ct - Cin                   = 0.703 - 0.344   = 0.36 pF, taken as 0.35 pF (lossless, shunt)
*   With the inductor's loss in the network, the power delivered into Rin // Cin peaks at 37.5 nH
*   and 0.36 pF (a linear sweep of L and Cm). At ff_hot the forced point read 46.09, 46.22 and
*   46.09 uA with Cm 0.33, 0.35 and 0.37 pF, so 0.35 pF.
*   Expected inductor loss about Q / Q_L = 15% of the available power when matched.
* Ports: SRC (the 50 ohm source's output) RECT (RFP or RFN) GND; cm_scale scales Cm for the
* sensitivity run (make match_sensitivity).
.subckt rf_match SRC RECT GND cm_scale=1
Lm  SRC  NLM 37.5n
RLm NLM  RECT 7.49
Cm  RECT GND {0.35p*cm_scale}
.ends rf_match
