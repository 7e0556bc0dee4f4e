* A deck whose load fails: M1 names a model that nothing defines.
V1 A 0 1.8
R1 A Y 1k
M1 Y A 0 0 nosuch_nfet w=1u l=0.15u
.end
