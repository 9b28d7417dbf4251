rc step: 1 V step into 1 kohm and 1 nF (tau = 1 us); writes a binary and an ASCII raw file
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
tran 5n 3u
write rc_step_binary.raw v(a) v(b) i(V1)
set filetype=ascii
write rc_step_ascii.raw v(a) v(b) i(V1)
echo "tau_us = 1.0"
.endc
.end
