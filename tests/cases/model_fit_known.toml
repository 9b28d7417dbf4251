# Made-up model parameters for tests/test_model_fit.py: the tests compute the blocks' results
# from these with the model's own equations and fit them back.

[rect]
p_ref = -10.0
p_lo = -15.0
p_hi = -10.0
ln_isc = -9.86
isc_slope = 0.167
isc_curv = -0.0242
voc = 2.277
voc_slope = 0.066
voc_curv = -0.0138
m = 2.11
phase_exp = 1.68

# (power in dBm, phase over pi, VOUT levels in V)
[[rect_grid]]
p_dbm = -10.0
phase_pi = 1.0
vout = [0.40, 1.42, 1.56, 1.70]

[[rect_grid]]
p_dbm = -12.0
phase_pi = 1.0
vout = [1.52, 1.66, 1.80]

[[rect_grid]]
p_dbm = -15.0
phase_pi = 1.0
vout = [1.12, 1.26, 1.40]

[[rect_grid]]
p_dbm = -10.0
phase_pi = 0.75
vout = [1.36, 1.50]

[limiter]
gain = 7.0
rg = 5.9e6
ic0 = 4.9e-5
vt = 0.60
n = 1.44
ut = 0.025865
v0 = 1.42
v_lo = 1.12
v_hi = 1.72
s0 = -2.89
s1 = 10.08
s2 = -2.94
