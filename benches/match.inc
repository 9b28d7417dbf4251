* match.inc: the off-core L-match of one 50 ohm port (used twice: RFP and RFN).
* One match for every row, power and corner (design-review finding F9), designed at tt.
*
* Design arithmetic (f = 954 MHz, w = 2 pi f = 5.994e9 rad/s):
*   Rectifier input (each port, parallel form, from the fundamental of the port current, ideal
*   drive at the port, VOUT forced, wire load included), tt, measured on the first cut
*   (Csp 0.25 pF; the final Csp 0.5 pF adds a little, within the 0.36 pF used below):
*     -10 dBm / 10 kohm point (Vp 0.33 V, VOUT 0.45 V):  Rin about 1.0 to 1.7 kohm, Cin 0.34 pF
*     -11 dBm / 1 Mohm point  (Vp 0.35 V, VOUT 1.45 V):  Rin about 11 kohm,          Cin 0.34 pF
*     heavy drive (Vp 0.45 V, VOUT 1.45 V, 40 uA out):    Rin 1.7 kohm,               Cin 0.38 pF
*   Cin moves little (0.34 to 0.38 pF) while Rin moves tenfold, so the tank is tuned to
*   Cin = 0.36 pF. F9: source-side resistance about twice the heavy-load Rin:
*     R = 2.0 kohm.
*   Low-pass L-match from 50 ohm up to R:
*     Q  = sqrt(R / 50 - 1)           = sqrt(40 - 1)  = 6.245
*     L  = Q x 50 / w                 = 312 / 5.994e9 = 52.1 nH (series, port side)
*     RL = w L / Q_L, Q_L = 30        = 312 / 30      = 10.4 ohm (the inductor's series loss)
*     Ct = Q / (w R)                  = 0.521 pF       (total shunt capacitance at the rectifier)
*     Cm = Ct - Cin                   = 0.521 - 0.36  = 0.161 pF (lossless, shunt)
*   Expected inductor loss about RL / (50 + RL) = 17% of the available power when matched.
*   Check with the linear equivalent: an earlier match (62.8 nH, 0.248 pF) delivered 74.5% of the
*   available power into its design load (1.44 kohm // 0.168 pF), as expected, but the real
*   rectifier's 0.34 to 0.38 pF (not the 0.168 pF of a small-drive estimate) detuned it, and only
*   0.31 V peak reached the port at -11 dBm. With this match and the final sizes (scratch run,
*   rectifier and npn overlay only, VOUT forced to 1.45 V) the port sees 0.37 V peak at -11 dBm
*   and the rectifier sources 18 uA there.
* Ports: SRC (the 50 ohm source's output) RECT (RFP or RFN) GND.
.subckt rf_match SRC RECT GND
Lm  SRC  NLM 52.1n
RLm NLM  RECT 10.4
Cm  RECT GND 0.161p
.ends rf_match
