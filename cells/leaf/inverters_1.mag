magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797769110
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
<< ndiff >>
rect 0 142 68 236
rect 0 110 14 142
rect 46 110 68 142
rect 0 96 68 110
rect 94 142 170 236
rect 94 110 116 142
rect 148 110 170 142
rect 94 96 170 110
rect 196 222 264 236
rect 196 190 218 222
rect 250 190 264 222
rect 196 142 264 190
rect 196 110 218 142
rect 250 110 264 142
rect 196 96 264 110
<< pdiff >>
rect 0 646 68 660
rect 0 614 14 646
rect 46 614 68 646
rect 0 460 68 614
rect 94 646 170 660
rect 94 614 116 646
rect 148 614 170 646
rect 94 460 170 614
rect 196 646 264 660
rect 196 614 218 646
rect 250 614 264 646
rect 196 576 264 614
rect 196 544 218 576
rect 250 544 264 576
rect 196 506 264 544
rect 196 474 218 506
rect 250 474 264 506
rect 196 460 264 474
<< ndiffc >>
rect 14 110 46 142
rect 116 110 148 142
rect 218 190 250 222
rect 218 110 250 142
<< pdiffc >>
rect 14 614 46 646
rect 116 614 148 646
rect 218 614 250 646
rect 218 544 250 576
rect 218 474 250 506
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 68 446 94 460
rect 51 432 111 446
rect 51 400 65 432
rect 97 400 111 432
rect 51 386 111 400
rect 68 236 94 386
rect 170 310 196 460
rect 133 296 196 310
rect 133 264 147 296
rect 179 264 196 296
rect 133 250 196 264
rect 170 236 196 250
rect 68 60 94 96
rect 170 60 196 96
<< polycont >>
rect 65 400 97 432
rect 147 264 179 296
<< metal1 >>
rect -2 654 62 664
rect -2 614 10 654
rect 50 614 62 654
rect -2 604 62 614
rect 116 646 148 800
rect 116 604 148 614
rect 218 646 250 656
rect 218 576 250 614
rect 218 506 250 544
rect 65 432 97 442
rect 65 390 97 400
rect 147 296 179 306
rect 147 222 179 264
rect 14 190 179 222
rect 218 222 250 474
rect 14 154 46 190
rect -2 144 62 154
rect -2 104 10 144
rect 50 104 62 144
rect 218 142 250 190
rect 106 110 116 142
rect 148 110 158 142
rect -2 94 62 104
rect 116 -44 148 110
rect 218 100 250 110
<< via1 >>
rect 10 646 50 654
rect 10 614 14 646
rect 14 614 46 646
rect 46 614 50 646
rect 10 142 50 144
rect 10 110 14 142
rect 14 110 46 142
rect 46 110 50 142
rect 10 104 50 110
<< metal2 >>
rect 10 654 50 663
rect 10 144 50 614
rect 10 95 50 104
<< properties >>
string hapra_columns g1 0.405 g2 0.915 s 1.170 sn 0.150 supply 0.660
string hapra_pads g1 CON r3 0.405 g2 SN r1 0.815
string hapra_width 1.320
<< end >>
