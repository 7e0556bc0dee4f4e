* A deck whose load fails: X1 names a subcircuit that nothing defines.
V1 A 0 1.8
R1 A Y 1k
X1 A Y 0 sky130_fd_sc_hd__nosuch_1
.end
