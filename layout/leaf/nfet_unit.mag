magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 68 0 168 400
<< ndiff >>
rect 0 0 14 400
rect 14 0 46 14
rect 14 386 46 400
rect 46 0 68 400
rect 168 0 190 400
rect 190 0 222 14
rect 190 386 222 400
rect 222 0 236 400
<< ndiffc >>
rect 14 14 46 386
rect 190 14 222 386
<< poly >>
rect 68 -36 168 0
rect 68 400 168 428
rect 68 428 102 460
rect 134 428 168 460
rect 68 460 168 474
<< polycont >>
rect 102 428 134 460
<< metal1 >>
rect 14 -100 46 14
rect 14 386 46 396
rect 190 -100 222 14
rect 190 386 222 396
rect 102 418 134 428
rect 102 460 134 550
<< properties >>
string description "sg13_lv_nmos unit finger W 2.0 um L 0.5 um; source strip left (x 0.07-0.23 um), drain strip right (x 0.95-1.11 um), both Metal1 down to y -0.5 um; gate contact on top, Metal1 up to y 2.75 um"
<< end >>
