* match.inc: the off-core L-match of one 50 ohm port (used twice: RFP and RFN).
* One match for every row, power and corner (design-review finding F9), designed at tt.
*
* Design arithmetic (f = 954 MHz, w = 2 pi f = 5.994e9 rad/s):
*   Rectifier input at the -10 dBm, 10 kohm operating point, each port, parallel form, from the
*   fundamental of the port voltage and of the current into the rectifier (scratch runs, tt, RF
*   path with the npn overlay and wire loads, VOUT forced to 0.447 V, 1200 cycles):
*     Rin = 1.50 kohm, Cin = 0.432 pF
*   The first match assumed Cin = 0.36 pF from the first cut's sizes; the rectifier as built
*   presents 0.43 pF, so that tank was tuned below the carrier and reflected 12% of the power.
*   The -11 dBm, 1 Mohm point presents about ten times the resistance and nearly the same Cin,
*   so the tank is tuned to 0.432 pF and the source-side resistance set to the heavy point's Rin:
*     R  = 1.5 kohm
*   Low-pass L-match from 50 ohm up to R:
*     Q  = sqrt(R / 50 - 1)           = sqrt(30 - 1)  = 5.385
*     L  = Q x 50 / w                 = 269.3 / 5.994e9 = 44.9 nH (series, port side)
*     RL = w L / Q_L, Q_L = 30        = 269.3 / 30      = 8.98 ohm (the inductor's series loss)
*     Ct = Q / (w R)                  = 0.599 pF        (total shunt capacitance at the rectifier)
*     Cm = Ct - Cin                   = 0.599 - 0.432   = 0.166 pF (lossless, shunt)
*   Expected inductor loss about RL / (50 + RL) = 15% of the available power when matched.
* Ports: SRC (the 50 ohm source's output) RECT (RFP or RFN) GND.
.subckt rf_match SRC RECT GND
Lm  SRC  NLM 44.9n
RLm NLM  RECT 8.98
Cm  RECT GND 0.166p
.ends rf_match
