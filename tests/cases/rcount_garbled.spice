* an element line that is no subcircuit call
.subckt top P N SUB
XR1 P N SUB rppd w=0.5u l=105u m=1 b=0
R2 P N 1k
.ends top
