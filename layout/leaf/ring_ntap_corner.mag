magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 -48 128 128
<< nsubdiff >>
rect 0 0 80 24
rect 0 24 24 56
rect 56 24 80 56
rect 0 56 80 80
<< nsubdiffcont >>
rect 24 24 56 56
<< metal1 >>
rect 0 0 80 24
rect 0 24 24 56
rect 56 24 80 56
rect 0 56 80 80
<< properties >>
string description "n-tap guard-ring corner piece: 0.4 um square of n+ tap with one contact, Metal1 over it, NWell 0.24 um around the tap"
<< end >>
