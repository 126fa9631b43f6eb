* chopper_standin: the input chopper for tests/test_chopper_ron_bench.py,
* each switch an ideal switch on its phase in series with its own resistor
.param r1 = 2k r2 = 5k r3 = 7k r4 = 11k
.subckt chopper VSS INP INN G1 G2 P1 P2
S1 INP N1 P1 VSS swm
R1 N1 G1 {r1}
S2 INN N2 P1 VSS swm
R2 N2 G2 {r2}
S3 INP N3 P2 VSS swm
R3 N3 G2 {r3}
S4 INN N4 P2 VSS swm
R4 N4 G1 {r4}
.model swm sw vt=0.6 vh=0.1 ron=1m roff=1e12
.ends chopper
