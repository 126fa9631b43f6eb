* a subcircuit without its .ends
.subckt top P N SUB
XR1 P N SUB rppd w=0.5u l=105u m=1 b=0
