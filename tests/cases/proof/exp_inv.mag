magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 157
<< ndiff >>
rect 40 47 93 131
rect 123 47 176 131
<< nfet >>
rect 93 47 123 131
<< ndiffc >>
rect 48 72 82 106
rect 134 72 168 106
<< pdiff >>
rect 40 297 93 497
rect 123 297 176 497
<< pfet >>
rect 93 297 123 497
<< pdiffc >>
rect 48 309 82 343
rect 48 445 82 479
rect 134 309 168 343
rect 134 377 168 411
<< poly >>
rect 93 21 123 47
rect 93 131 123 297
rect 93 497 123 523
rect 32 205 93 259
<< polycont >>
rect 48 215 82 249
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 48 17 82 122
rect 48 293 82 527
rect 134 56 168 427
rect 32 215 98 249
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali s 48 215 82 249 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 134 200 168 234 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_NPC 0 195 276 269
<< end >>
