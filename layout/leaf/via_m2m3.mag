magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal2 >>
rect -29 -21 -20 21
rect 20 -21 29 21
rect -20 -21 20 -20
rect -20 20 20 21
<< via2 >>
rect -20 -20 20 20
<< metal3 >>
rect -20 -29 20 -20
rect -20 20 20 29
<< properties >>
string description "Via2 stack Metal2 to Metal3, one cut, centred on the origin; Metal2 end cap along x, Metal3 end cap along y"
<< end >>
