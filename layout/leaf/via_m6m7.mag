magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal7 >>
rect -200 -200 200 -190
rect -200 -190 -190 190
rect 190 -190 200 190
rect -200 190 200 200
<< via6 >>
rect -190 -190 190 190
<< properties >>
string description "TopVia2, TopMetal1 to TopMetal2, one cut, centred on the origin; TopMetal2 2.0 um square (TM2.a)"
<< end >>
