magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal5 >>
rect -120 -120 1120 1120
<< mimcap >>
rect 0 0 1000 80
rect 0 80 80 920
rect 920 80 1000 920
rect 0 920 1000 1000
<< mimcapcontact >>
rect 80 80 920 920
<< metal6 >>
rect 0 0 1000 80
rect 0 80 80 920
rect 920 80 1000 920
rect 0 920 1000 1000
<< properties >>
string description "cap_cmim unit: MiM top plate 5.0 x 5.0 um at the origin (75 fF at 1.5 fF/um2), TopVia1 array under a TopMetal1 plate of the same size, Metal5 bottom plate 0.6 um beyond it"
<< end >>
