* one cap_cmim unit with a metal3 wire under it, values as extracted, typed for tests/test_unit_fringe.py
X0 cunit/C1 cunit/C2 cap_cmim l=10u w=10u
C0 wire cunit/C2 0.99399f
C1 wire cunit/C1 0.07962f
C2 cunit/C2 cunit/C1 0.96508f
C3 wire sub 1.51248f
C4 cunit/C1 sub 1.37378f
C5 cunit/C2 sub 2.12835f
.end
