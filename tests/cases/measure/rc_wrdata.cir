* RC step written with wrdata in three layouts for tests/test_measure.py
V1 in 0 PWL(0 0 1n 1.2)
R1 in out 1k
C1 out 0 1p
.control
tran 0.25n 2n
wrdata rc_pairs.txt v(in) v(out) i(V1)
set wr_vecnames
wrdata rc_named.txt v(in) v(out) i(V1)
unset wr_vecnames
set wr_singlescale
wrdata rc_single.txt v(in) v(out) i(V1)
.endc
.end
