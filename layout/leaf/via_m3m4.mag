magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal3 >>
rect -29 -21 -20 21
rect 20 -21 29 21
rect -20 -21 20 -20
rect -20 20 20 21
<< via3 >>
rect -20 -20 20 20
<< metal4 >>
rect -20 -29 20 -20
rect -20 20 20 29
<< properties >>
string description "Via3 stack Metal3 to Metal4, one cut, centred on the origin; Metal3 end cap along x, Metal4 end cap along y"
<< end >>
