magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect 0 -86 100 -72
rect 0 -72 34 -40
rect 66 -72 100 -40
rect 0 -40 100 0
rect 0 2000 100 2040
rect 0 2040 34 2072
rect 66 2040 100 2072
rect 0 2072 100 2086
<< xpolyres >>
rect 0 0 100 2000
<< polycont >>
rect 34 -72 66 -40
rect 34 2040 66 2072
<< metal1 >>
rect 24 -140 76 -72
rect 24 -72 34 -40
rect 66 -72 76 -40
rect 24 2040 34 2072
rect 66 2040 76 2072
rect 24 2072 76 2140
<< properties >>
string description "rhigh unit segment: body W 0.5 um L 10.0 um along y from 0 to 10 um; poly heads with one square contact each, 0.2 um from the body as Rhi.d asks (no contact bar, CntB.h1), Metal1 pads 0.26 x 0.5 um centred at x 0.25 um, y -0.45 um and y 10.45 um"
<< end >>
