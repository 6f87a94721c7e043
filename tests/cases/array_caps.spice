* split array for tests/test_array_caps.py: 10 um units, bridges of 8/7 unit, round wiring values that differ between the sides
.subckt split_dac avdd avss vref vm topp topn
X0 topp b8p cap_cmim w=10u l=10u
X1 topp b8p cap_cmim w=10u l=10u
X2 topp b8p cap_cmim w=10u l=10u
X3 topp b8p cap_cmim w=10u l=10u
X4 topp b7p cap_cmim w=10u l=10u
X5 topp b7p cap_cmim w=10u l=10u
X6 topp b6p cap_cmim w=10u l=10u
X7 topp bsp cap_cmim w=10u l=10u
X8 x1p b5p cap_cmim w=10u l=10u
X9 x1p b5p cap_cmim w=10u l=10u
X10 x1p b5p cap_cmim w=10u l=10u
X11 x1p b5p cap_cmim w=10u l=10u
X12 x1p b4p cap_cmim w=10u l=10u
X13 x1p b4p cap_cmim w=10u l=10u
X14 x1p b3p cap_cmim w=10u l=10u
X15 x2p b2p cap_cmim w=10u l=10u
X16 x2p b2p cap_cmim w=10u l=10u
X17 x2p b2p cap_cmim w=10u l=10u
X18 x2p b2p cap_cmim w=10u l=10u
X19 x2p b1p cap_cmim w=10u l=10u
X20 x2p b1p cap_cmim w=10u l=10u
X21 x2p b0p cap_cmim w=10u l=10u
X22 x2p avss cap_cmim w=10u l=10u
XB1p x1p topp cap_cmim w=10.694113170334704u l=10.694113170334704u
XB2p x1p x2p cap_cmim w=10.694113170334704u l=10.694113170334704u
X23 topn b8n cap_cmim w=10u l=10u
X24 topn b8n cap_cmim w=10u l=10u
X25 topn b8n cap_cmim w=10u l=10u
X26 topn b8n cap_cmim w=10u l=10u
X27 topn b7n cap_cmim w=10u l=10u
X28 topn b7n cap_cmim w=10u l=10u
X29 topn b6n cap_cmim w=10u l=10u
X30 topn bsn cap_cmim w=10u l=10u
X31 x1n b5n cap_cmim w=10u l=10u
X32 x1n b5n cap_cmim w=10u l=10u
X33 x1n b5n cap_cmim w=10u l=10u
X34 x1n b5n cap_cmim w=10u l=10u
X35 x1n b4n cap_cmim w=10u l=10u
X36 x1n b4n cap_cmim w=10u l=10u
X37 x1n b3n cap_cmim w=10u l=10u
X38 x2n b2n cap_cmim w=10u l=10u
X39 x2n b2n cap_cmim w=10u l=10u
X40 x2n b2n cap_cmim w=10u l=10u
X41 x2n b2n cap_cmim w=10u l=10u
X42 x2n b1n cap_cmim w=10u l=10u
X43 x2n b1n cap_cmim w=10u l=10u
X44 x2n b0n cap_cmim w=10u l=10u
X45 x2n avss cap_cmim w=10u l=10u
XB1n x1n topn cap_cmim w=10.694113170334704u l=10.694113170334704u
XB2n x1n x2n cap_cmim w=10.694113170334704u l=10.694113170334704u
C1 x1p avss 20f
C2 topp x1p 1f
C3 x1p x2p 2f
C4 x2p avss 10f
C5 x1n avss 10f
C6 topn x1n 3f
C7 x1n x2n 1f
C8 x2n avss 20f
.ends split_dac
