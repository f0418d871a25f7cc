* a made-up extraction of a two-instance core, written for tests/test_wiring.py (not a tool's output)
.subckt core A B OUT VDD VSS
X0 xa_n1 A VSS VSS sg13_hv_nmos w=1u l=1u
C0 xa_n1 VSS 10f
C1 xa_n1 xb_n1 2f
C2 xa_n1 mid 3f
C3 mid VSS 4f
C4 OUT xb_n2 5f
C5 A VSS 6f
C6 other VSS 7f
C7 xa_n1 VSS 1e-15
.ends core
