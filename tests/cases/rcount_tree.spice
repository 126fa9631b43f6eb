* a hierarchy of 6 resistor lines: top holds 1 rhigh line (m=2 and on two
* lines, counted once) and calls a (2 rppd) and b, which calls a again and holds 1 rhigh
.csparam unused = 1
.subckt a P N SUB
XR1 P m SUB rppd w=0.5u l=105u m=1 b=0
XR2 m N SUB rppd w=0.5u l=105u m=1 b=0
XM1 N N SUB SUB sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends a
.subckt b P N SUB
X1 P m SUB a
XR1 m N SUB rhigh w=0.5u l=55.5u m=1 b=0
.ends b
.subckt top P N SUB
X1 P q SUB a
X2 q N SUB b
XRDUM SUB SUB SUB rhigh w=0.5u l=55.5u
+ m=2 b=0
.ends top
