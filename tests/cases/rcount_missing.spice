* top calls nokit_res, defined nowhere
.subckt top P N SUB
XR1 P N SUB rppd w=0.5u l=105u m=1 b=0
X2 P N SUB nokit_res
.ends top
