magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal6 >>
rect -164 -164 164 -62
rect -164 -62 -62 62
rect 62 -62 164 62
rect -164 62 164 164
<< via5 >>
rect -62 -62 62 62
<< properties >>
string description "TopVia1, Metal5 to TopMetal1, one cut, centred on the origin; TopMetal1 1.64 um square (TM1.a)"
<< end >>
