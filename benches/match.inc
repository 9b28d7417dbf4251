* match.inc: the off-core L-match of one 50 ohm port (used twice: RFP and RFN).
* One match for every row, power and corner (design-review finding F9), designed at tt.
*
* Design arithmetic (f = 954 MHz, w = 2 pi f = 5.994e9 rad/s):
*   Rectifier input at -10 dBm into 10 kohm, tt (each port, parallel form, from the fundamental
*   of the port current with VOUT forced to 0.55 V, the 10 kohm operating point at 30%):
*     Rin = 1.44 kohm, Cin = 0.168 pF; plus the RF feed's wire load 0.020 pF.
*   F9: source-side impedance seen by the rectifier about twice its input resistance:
*     R = 2 x 1.44 kohm = 2.88 kohm (voltage gain for the light 1 Mohm rows, margin for -10 dBm).
*   Low-pass L-match from 50 ohm up to R:
*     Q  = sqrt(R / 50 - 1)           = sqrt(57.6 - 1) = 7.52
*     L  = Q x 50 / w                 = 376 / 5.994e9  = 62.8 nH (series, port side)
*     RL = w L / Q_L, Q_L = 30        = 376 / 30       = 12.5 ohm (the inductor's series loss)
*     Ct = Q / (w R)                  = 0.436 pF        (total shunt capacitance at the rectifier)
*     Cm = Ct - Cin - Cwire           = 0.436 - 0.168 - 0.020 = 0.248 pF (lossless, shunt)
*   Expected inductor loss about RL / (50 + RL) = 20% of the available power when matched.
* Ports: SRC (the 50 ohm source's output) RECT (RFP or RFN) GND.
.subckt rf_match SRC RECT GND
Lm  SRC  NLM 62.8n
RLm NLM  RECT 12.5
Cm  RECT GND 0.248p
.ends rf_match
