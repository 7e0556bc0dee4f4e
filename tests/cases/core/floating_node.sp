* Node A is fed only by a current source and a capacitor, so its operating point is singular.
I1 0 A 1m
C1 A 0 1p
.end
