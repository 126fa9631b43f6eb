magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 80 24
rect 0 24 24 56
rect 56 24 80 56
rect 0 56 80 80
<< psubdiffcont >>
rect 24 24 56 56
<< metal1 >>
rect 0 0 80 24
rect 0 24 24 56
rect 56 24 80 56
rect 0 56 80 80
<< properties >>
string description "p-tap guard-ring corner piece: 0.4 um square of p+ substrate tap with one contact, Metal1 over it"
<< end >>
