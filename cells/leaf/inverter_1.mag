magic
tech ihp-sg13g2
timestamp 1797769373
<< nmos >>
rect 34 48 47 118
<< pmos >>
rect 34 230 47 330
<< ndiff >>
rect 0 111 34 118
rect 0 95 7 111
rect 23 95 34 111
rect 0 71 34 95
rect 0 55 7 71
rect 23 55 34 71
rect 0 48 34 55
rect 47 71 81 118
rect 47 55 58 71
rect 74 55 81 71
rect 47 48 81 55
<< pdiff >>
rect 0 323 34 330
rect 0 307 7 323
rect 23 307 34 323
rect 0 288 34 307
rect 0 272 7 288
rect 23 272 34 288
rect 0 253 34 272
rect 0 237 7 253
rect 23 237 34 253
rect 0 230 34 237
rect 47 323 81 330
rect 47 307 58 323
rect 74 307 81 323
rect 47 230 81 307
<< ndiffc >>
rect 7 95 23 111
rect 7 55 23 71
rect 58 55 74 71
<< pdiffc >>
rect 7 307 23 323
rect 7 272 23 288
rect 7 237 23 253
rect 58 307 74 323
<< poly >>
rect 34 330 47 348
rect 34 223 47 230
rect 34 216 67 223
rect 34 200 44 216
rect 60 200 67 216
rect 34 193 67 200
rect 34 118 47 193
rect 34 30 47 48
<< polycont >>
rect 44 200 60 216
<< metal1 >>
rect 7 323 23 328
rect 7 288 23 307
rect 58 323 74 400
rect 58 302 74 307
rect 7 253 23 272
rect 7 111 23 237
rect 44 216 60 221
rect 44 195 60 200
rect 7 71 23 95
rect 53 55 58 71
rect 74 55 79 71
rect 7 50 23 55
rect 58 -22 74 55
<< properties >>
string hapra_columns g 0.405 out 0.150 supply 0.660
string hapra_pads g IN r3 0.520
string hapra_width 0.810
<< end >>
