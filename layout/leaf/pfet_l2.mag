magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -62 -62 598 462
<< pmos >>
rect 68 0 468 400
<< pdiff >>
rect 0 0 14 400
rect 14 0 46 14
rect 14 386 46 400
rect 46 0 68 400
rect 468 0 490 400
rect 490 0 522 14
rect 490 386 522 400
rect 522 0 536 400
<< pdiffc >>
rect 14 14 46 386
rect 490 14 522 386
<< poly >>
rect 68 -36 468 0
rect 68 400 468 428
rect 68 428 252 460
rect 284 428 468 460
rect 68 460 468 474
<< polycont >>
rect 252 428 284 460
<< metal1 >>
rect 14 -100 46 14
rect 14 386 46 396
rect 490 -100 522 14
rect 490 386 522 396
rect 252 418 284 428
rect 252 460 284 550
<< properties >>
string description "sg13_lv_pmos finger W 2.0 um L 2.0 um; source strip left (x 0.07-0.23 um), drain strip right (x 2.45-2.61 um), both Metal1 down to y -0.5 um; gate contact on top at x 1.34 um, Metal1 up to y 2.75 um"
<< end >>
