* a made-up extraction with a capacitor whose value cannot be read, written for tests/test_wiring.py
.subckt core A B OUT VDD VSS
C0 xa_n1 VSS ten
.ends core
