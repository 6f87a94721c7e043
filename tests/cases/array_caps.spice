* split array with unit bridges and round wiring values, typed for tests/test_array_caps.py
.subckt split_dac avss topp topn b8p b8n vm
X1 x1p b0p cap_cmim l=10u w=10u
X2 x1p b1p cap_cmim l=10u w=10u
X3 x1p b2p cap_cmim l=10u w=10u
X4 x1p b3p cap_cmim l=10u w=10u
X5 x1p b4p cap_cmim l=10u w=10u
X6 x1p b5p cap_cmim l=10u w=10u
X7 x1p b6p cap_cmim l=10u w=10u
X8 x2p c0p cap_cmim l=10u w=10u
X9 x2p c1p cap_cmim l=10u w=10u
X10 x2p c2p cap_cmim l=10u w=10u
X11 x2p c3p cap_cmim l=10u w=10u
X12 x2p c4p cap_cmim l=10u w=10u
X13 x2p c5p cap_cmim l=10u w=10u
X14 x2p c6p cap_cmim l=10u w=10u
X15 x2p c7p cap_cmim l=10u w=10u
X16 topp d0p cap_cmim l=10u w=10u
X17 topp d1p cap_cmim l=10u w=10u
X18 topp d2p cap_cmim l=10u w=10u
X19 topp d3p cap_cmim l=10u w=10u
X20 topp d4p cap_cmim l=10u w=10u
X21 topp d5p cap_cmim l=10u w=10u
X22 topp d6p cap_cmim l=10u w=10u
X23 topp d7p cap_cmim l=10u w=10u
X24 x1p topp cap_cmim l=10u w=10u
X25 x1p x2p cap_cmim l=10u w=10u
X26 avss avss cap_cmim l=10u w=10u
C27 x1p avss 20f
C28 topp x1p 1f
C29 x1p x2p 2f
C30 x2p avss 10f
X31 x1n b0n cap_cmim l=10u w=10u
X32 x1n b1n cap_cmim l=10u w=10u
X33 x1n b2n cap_cmim l=10u w=10u
X34 x1n b3n cap_cmim l=10u w=10u
X35 x1n b4n cap_cmim l=10u w=10u
X36 x1n b5n cap_cmim l=10u w=10u
X37 x1n b6n cap_cmim l=10u w=10u
X38 x2n c0n cap_cmim l=10u w=10u
X39 x2n c1n cap_cmim l=10u w=10u
X40 x2n c2n cap_cmim l=10u w=10u
X41 x2n c3n cap_cmim l=10u w=10u
X42 x2n c4n cap_cmim l=10u w=10u
X43 x2n c5n cap_cmim l=10u w=10u
X44 x2n c6n cap_cmim l=10u w=10u
X45 x2n c7n cap_cmim l=10u w=10u
X46 topn d0n cap_cmim l=10u w=10u
X47 topn d1n cap_cmim l=10u w=10u
X48 topn d2n cap_cmim l=10u w=10u
X49 topn d3n cap_cmim l=10u w=10u
X50 topn d4n cap_cmim l=10u w=10u
X51 topn d5n cap_cmim l=10u w=10u
X52 topn d6n cap_cmim l=10u w=10u
X53 topn d7n cap_cmim l=10u w=10u
X54 x1n topn cap_cmim l=10u w=10u
X55 x1n x2n cap_cmim l=10u w=10u
X56 avss avss cap_cmim l=10u w=10u
C57 x1n avss 10f
C58 topn x1n 3f
C59 x1n x2n 1f
C60 x2n avss 20f
C61 topp vm 5f
.ends
