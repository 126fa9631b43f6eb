* ten resistor lines in ten; top40 calls it four times (40), top41 adds one (41)
.subckt ten P N SUB
XR1 P n1 SUB rhigh w=0.5u l=105u m=1 b=0
XR2 n1 n2 SUB rppd w=0.5u l=105u m=1 b=0
XR3 n2 n3 SUB rhigh w=0.5u l=105u m=1 b=0
XR4 n3 n4 SUB rppd w=0.5u l=105u m=1 b=0
XR5 n4 n5 SUB rhigh w=0.5u l=105u m=1 b=0
XR6 n5 n6 SUB rppd w=0.5u l=105u m=1 b=0
XR7 n6 n7 SUB rhigh w=0.5u l=105u m=1 b=0
XR8 n7 n8 SUB rppd w=0.5u l=105u m=1 b=0
XR9 n8 n9 SUB rhigh w=0.5u l=105u m=1 b=0
XR10 n9 N SUB rppd w=0.5u l=105u m=1 b=0
.ends ten
.subckt top40 P N SUB
X1 P N SUB ten
X2 P N SUB ten
X3 P N SUB ten
X4 P N SUB ten
.ends top40
.subckt top41 P N SUB
X1 P N SUB ten
X2 P N SUB ten
X3 P N SUB ten
X4 P N SUB ten
XR41 P N SUB rppd w=0.5u l=105u m=1 b=0
.ends top41
