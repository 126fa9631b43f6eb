* a call whose l lost its name
.subckt top P N SUB
XR1 P N SUB rppd w=0.5u l=105u m=1 b=0
XR2 P N SUB rppd w=0.5u 105u m=1 b=0
.ends top
