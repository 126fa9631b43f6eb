magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect 0 -86 100 -72
rect 0 -72 34 -40
rect 66 -72 100 -40
rect 0 -40 100 0
rect 0 4000 100 4040
rect 0 4040 34 4072
rect 66 4040 100 4072
rect 0 4072 100 4086
<< ppolyres >>
rect 0 0 100 4000
<< polycont >>
rect 34 -72 66 -40
rect 34 4040 66 4072
<< metal1 >>
rect 24 -140 76 -72
rect 24 -72 34 -40
rect 66 -72 76 -40
rect 24 4040 34 4072
rect 66 4040 76 4072
rect 24 4072 76 4140
<< properties >>
string description "rppd unit segment: body W 0.5 um L 20.0 um along y from 0 to 20 um; poly heads with one square contact each, 0.2 um from the body as Rppd.c asks (no contact bar, CntB.h1), Metal1 pads 0.26 x 0.5 um centred at x 0.25 um, y -0.45 um and y 20.45 um"
<< end >>
