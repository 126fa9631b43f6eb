magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect -29 -21 -20 21
rect 20 -21 29 21
rect -20 -21 20 -20
rect -20 20 20 21
<< via1 >>
rect -20 -20 20 20
<< metal2 >>
rect -20 -29 20 -20
rect -20 20 20 29
<< properties >>
string description "Via1 stack Metal1 to Metal2, one cut, centred on the origin; Metal1 end cap along x, Metal2 end cap along y"
<< end >>
