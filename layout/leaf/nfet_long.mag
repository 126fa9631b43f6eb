magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 68 0 2068 100
<< ndiff >>
rect 0 0 14 100
rect 14 0 46 14
rect 14 86 46 100
rect 46 0 68 100
rect 2068 0 2090 100
rect 2090 0 2122 14
rect 2090 86 2122 100
rect 2122 0 2136 100
<< ndiffc >>
rect 14 14 46 86
rect 2090 14 2122 86
<< poly >>
rect 68 -36 2068 0
rect 68 100 2068 128
rect 68 128 1052 160
rect 1084 128 2068 160
rect 68 160 2068 174
<< polycont >>
rect 1052 128 1084 160
<< metal1 >>
rect 14 -100 46 14
rect 14 86 46 96
rect 2090 -100 2122 14
rect 2090 86 2122 96
rect 1052 118 1084 128
rect 1052 160 1084 250
<< properties >>
string description "sg13_lv_nmos long weak finger W 0.5 um L 10.0 um; source strip left (x 0.07-0.23 um), drain strip right (x 10.45-10.61 um), both Metal1 down to y -0.5 um; gate contact on top at x 5.34 um, Metal1 up to y 1.25 um"
<< end >>
