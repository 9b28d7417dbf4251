* match.inc: the off-core L-match of one 50 ohm port (used twice: RFP and RFN).
* One match for every row, power and corner (design-review finding F9), tuned to the extracted
* core at tt, as a board is tuned to its die (R2).
*
* Design arithmetic (f = 954 MHz, w = 2 pi f = 5.994e9 rad/s), from `make match_input`
* (benches/match_input.py): the fundamental of each port's voltage and of the current into rect
* (the inductor's less Cm's) over the last 100 of 1,400 cycles at -10 dBm, phase pi, VOUT forced
* to 0.49 V (the rect_m10 crossing), tt, rect and limiter extracted, with this match:
*   Rin = 1134 ohm, Cin = 0.394 pF (ports A and B within 0.2%)
*   Q  = sqrt(Rin / 50 - 1)           = 4.656
*   L  = Q x 50 / w                   = 38.84 nH, taken as 38.9 nH
*   RL = w L / Q_L, Q_L = 30          = 7.77 ohm (the inductor's series loss)
*   Ct = Q / (w Rin)                  = 0.685 pF (total shunt capacitance at the rectifier)
*   Cm = Ct - Cin                     = 0.291 pF
* With the inductor's loss in the network the forced point's current peaks a little below that:
* 50.069, 50.098 and 49.457 uA with Cm 0.261, 0.290 and 0.319 pF, a parabola's top at 0.277 pF,
* so Cm = 0.28 pF.
* Ports: SRC (the 50 ohm source's output) RECT (RFP or RFN) GND; cm_scale scales Cm for the
* sensitivity run (make match_sensitivity).
.subckt rf_match SRC RECT GND cm_scale=1
Lm  SRC  NLM 38.9n
RLm NLM  RECT 7.77
Cm  RECT GND {0.28p*cm_scale}
.ends rf_match
