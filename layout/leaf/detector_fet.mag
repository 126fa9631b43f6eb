magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 68 0 94 200
rect 170 0 196 200
<< ndiff >>
rect 0 0 14 200
rect 14 0 46 14
rect 14 186 46 200
rect 46 0 68 200
rect 94 0 116 200
rect 116 0 148 14
rect 116 186 148 200
rect 148 0 170 200
rect 196 0 218 200
rect 218 0 250 14
rect 218 186 250 200
rect 250 0 264 200
<< ndiffc >>
rect 14 14 46 186
rect 116 14 148 186
rect 218 14 250 186
<< poly >>
rect 68 -36 94 0
rect 170 -36 196 0
rect 68 200 94 236
rect 170 200 196 236
rect 68 236 196 250
rect 68 250 116 282
rect 148 250 196 282
rect 68 282 196 296
<< polycont >>
rect 116 250 148 282
<< metal1 >>
rect 14 -100 46 14
rect 14 186 46 196
rect 116 -100 148 14
rect 116 186 148 196
rect 218 -100 250 14
rect 218 186 250 196
rect 116 240 148 250
rect 116 282 148 400
<< properties >>
string description "THz detector FET: one active, D1 | G | S | G | D2, two sg13_lv_nmos fingers W 1.0 um L 0.13 um, gates joined by poly outside the active with one contact on top; D1, S, D2 Metal1 strips down to y -0.5 um"
<< end >>
