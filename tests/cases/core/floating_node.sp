* A deck that loads but whose operating point cannot be solved: node A has only a current source and a
* capacitor, so its DC matrix is singular.
I1 0 A 1m
C1 A 0 1p
.end
