* match.inc: the off-core L-match of one 50 ohm port (used twice: RFP and RFN).
* One match for every row, power and corner (design-review finding F9), designed at tt.
*
* Design arithmetic (f = 954 MHz, w = 2 pi f = 5.994e9 rad/s):
*   Rectifier input at the -10 dBm, 10 kohm operating point, each port, parallel form, from the
*   fundamental of the port voltage and of the current into the rectifier (scratch runs, tt, RF
*   path with the npn overlay and wire loads, VOUT forced to 0.447 V, 1200 cycles):
*     Rin = 1.21 kohm, Cin = 0.634 pF
*   The first match assumed Cin = 0.36 pF from the first cut's sizes, while the rectifier
*   presented 0.43 pF, so that tank was tuned below the carrier and reflected 12% of the power.
*   The -11 dBm, 1 Mohm point presents about ten times the resistance and nearly the same Cin,
*   so the tank is tuned to 0.634 pF and the source-side resistance set to the heavy point's Rin:
*     R  = 1.2 kohm
*   Low-pass L-match from 50 ohm up to R:
*     Q  = sqrt(R / 50 - 1)           = sqrt(24 - 1)  = 4.796
*     L  = Q x 50 / w                 = 239.8 / 5.994e9 = 40.0 nH (series, port side)
*     RL = w L / Q_L, Q_L = 30        = 239.8 / 30      = 7.99 ohm (the inductor's series loss)
*     Ct = Q / (w R)                  = 0.667 pF        (total shunt capacitance at the rectifier)
*     Cm = Ct - Cin                   = 0.667 - 0.634   = 0.033 pF (lossless, shunt)
*   Expected inductor loss about RL / (50 + RL) = 14% of the available power when matched.
* Ports: SRC (the 50 ohm source's output) RECT (RFP or RFN) GND.
.subckt rf_match SRC RECT GND
Lm  SRC  NLM 40.0n
RLm NLM  RECT 7.99
Cm  RECT GND 0.033p
.ends rf_match
