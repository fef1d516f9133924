magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 40 47 93 131
rect 123 47 176 131
<< poly >>
rect 93 21 123 47
rect 93 131 123 153
rect 81 153 135 219
<< nfet >>
rect 93 47 123 131
<< polycont >>
rect 91 169 125 203
<< locali >>
rect 91 153 125 219
<< properties >>
string FIXED_BBOX 0 0 216 544
string MASKHINTS_NSDM 0 -38 216 203
string MASKHINTS_NPC 0 195 216 269 71 149 145 195
<< end >>
