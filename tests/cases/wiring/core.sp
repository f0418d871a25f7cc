* a made-up core, written for tests/test_wiring.py
.subckt core A B OUT VDD VSS
XA A MID VDD VSS leaf
XB MID OUT VDD VSS leaf
.ends core
