* A deck that loads and runs: a divider, 1.8 V over 1k and 2k.
V1 A 0 1.8
R1 A B 1k
R2 B 0 2k
.end
