magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pbase >>
rect -203 -494 203 -172
rect -196 -172 196 -158
rect -182 -158 182 -144
rect -168 -144 168 -130
rect -154 -130 154 -116
rect -140 -116 140 -102
rect -126 -102 126 -88
rect -119 -88 119 146
rect -114 146 114 156
rect -104 156 104 166
rect -94 166 94 176
rect -84 176 84 186
rect -74 186 74 196
<< ndiff >>
rect -185 196 185 210
rect -185 210 -165 242
rect 165 210 185 242
rect -185 242 185 256
<< ndiffc >>
rect -165 210 165 242
<< nemitter >>
rect -185 -124 -7 196
rect 7 -124 185 196
rect -7 -124 7 -90
rect -7 90 7 196
rect -82 -138 82 -124
rect -68 -152 68 -138
rect -54 -166 54 -152
<< gemitterc >>
rect -7 -90 7 90
<< pbasec >>
rect -152 -244 152 -212
<< metal1 >>
rect -518 -254 518 -202
rect -70 -156 70 -143
rect -70 -143 -61 -103
rect -21 -143 21 -103
rect 61 -143 70 -103
rect -70 -103 70 -61
rect -70 -61 -61 -21
rect -21 -61 21 -21
rect 61 -61 70 -21
rect -70 -21 70 21
rect -70 21 -61 61
rect -21 21 21 61
rect 61 21 70 61
rect -70 61 70 103
rect -70 103 -61 143
rect -21 103 21 143
rect 61 103 70 143
rect -70 143 70 156
rect -185 200 185 210
rect -185 210 -165 242
rect 165 210 185 242
rect -185 242 185 642
<< via1 >>
rect -61 -143 -21 -103
rect 21 -143 61 -103
rect -61 -61 -21 -21
rect 21 -61 61 -21
rect -61 21 -21 61
rect 21 21 61 61
rect -61 103 -21 143
rect 21 103 61 143
<< metal2 >>
rect -185 -156 185 -143
rect -185 -143 -61 -103
rect -21 -143 21 -103
rect 61 -143 185 -103
rect -185 -103 185 -61
rect -185 -61 -61 -21
rect -21 -61 21 -21
rect 61 -61 185 -21
rect -185 -21 185 21
rect -185 21 -61 61
rect -21 21 21 61
rect 61 21 185 61
rect -185 61 185 103
rect -185 103 -61 143
rect -21 103 21 143
rect 61 103 185 143
rect -185 143 185 156
<< properties >>
string MASKHINTS_CONTBAR -165 210 165 242
string description "npn13G2, one emitter 0.07 x 0.9 um (gemitterc, EmWind x -0.035..0.035, y -0.45..0.45 about the origin); FEOL on the kit PCell's relations, each 45 degree corner drawn as steps of 0.07 um (0.05 um on the nSD:block's upper corner), the step corners on the diagonal's midpoints: Activ:mask (nemitter) x -0.925..0.925 y -0.62..0.98, narrowing to x -0.235..0.235 at y -0.83; collector Activ (ndiff) y 0.98..1.28 with one ContBar 1.65 x 0.16 um (MASKHINTS_CONTBAR); nSD:block (pbase, written 0.04 um smaller) x -0.975..0.975 y -2.43..-0.9, narrowing to x -0.555..0.555 by y -0.48, and to x -0.305..0.305 at y 0.94; base ContBar (pbasec) 1.52 x 0.16 um at y -1.22..-1.06. Pads: E Metal1 0.7 x 1.56 um and Metal2 1.85 x 1.56 um joined by 8 Via1; C Metal1 x -0.925..0.925 y 1.0..3.21; B Metal1 x -2.59..2.59 y -1.27..-1.01. Outline x -2.59..2.59 y -2.47..3.21: a p-tap ring at a gap of 0.16 um puts its pSD edge, the TRANS area, on the nSD:block's lower edge, as the kit's cell has it"
<< end >>
