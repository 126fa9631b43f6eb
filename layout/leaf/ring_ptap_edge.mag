magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 100 24
rect 0 24 34 56
rect 66 24 100 56
rect 0 56 100 80
<< psubdiffcont >>
rect 34 24 66 56
<< metal1 >>
rect 0 14 100 24
rect 0 24 34 56
rect 66 24 100 56
rect 0 56 100 66
<< properties >>
string description "p-tap guard-ring edge piece: 0.5 um long, 0.4 um of p+ substrate tap with one contact, Metal1 strip"
<< end >>
