magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal4 >>
rect -29 -21 -20 21
rect 20 -21 29 21
rect -20 -21 20 -20
rect -20 20 20 21
<< via4 >>
rect -20 -20 20 20
<< metal5 >>
rect -20 -29 20 -20
rect -20 20 20 29
<< properties >>
string description "Via4 stack Metal4 to Metal5, one cut, centred on the origin; Metal4 end cap along x, Metal5 end cap along y"
<< end >>
