* a subcircuit that calls itself through another
.subckt top P N SUB
X1 P N SUB mid
.ends top
.subckt mid P N SUB
XR1 P N SUB rppd w=0.5u l=105u m=1 b=0
X2 P N SUB top
.ends mid
