magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect 0 -86 100 -72
rect 0 -72 34 -40
rect 66 -72 100 -40
rect 0 -40 100 0
rect 0 11100 100 11140
rect 0 11140 34 11172
rect 66 11140 100 11172
rect 0 11172 100 11186
<< xpolyres >>
rect 0 0 100 11100
<< polycont >>
rect 34 -72 66 -40
rect 34 11140 66 11172
<< metal1 >>
rect 24 -140 76 -72
rect 24 -72 34 -40
rect 66 -72 76 -40
rect 24 11140 34 11172
rect 66 11140 76 11172
rect 24 11172 76 11240
<< properties >>
string description "rhigh long segment: body W 0.5 um L 55.5 um along y from 0 to 55.5 um; poly heads with one square contact each, 0.2 um from the body as Rhi.d asks (no contact bar, CntB.h1), Metal1 pads 0.26 x 0.5 um centred at x 0.25 um, y -0.45 um and y 55.95 um"
<< end >>
