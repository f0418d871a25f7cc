a made-up leaf bench, written for tests/test_wiring.py
XU in x vdd 0 leaf
XV x out vdd 0 leaf
XW in x vdd 0 other
