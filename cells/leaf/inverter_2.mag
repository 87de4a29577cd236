magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797819991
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
rect 94 222 170 236
rect 94 190 116 222
rect 148 190 170 222
rect 94 142 170 190
rect 94 110 116 142
rect 148 110 170 142
rect 94 96 170 110
rect 196 142 264 236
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
rect 94 576 170 614
rect 94 544 116 576
rect 148 544 170 576
rect 94 506 170 544
rect 94 474 116 506
rect 148 474 170 506
rect 94 460 170 474
rect 196 646 264 660
rect 196 614 218 646
rect 250 614 264 646
rect 196 460 264 614
<< ndiffc >>
rect 14 110 46 142
rect 116 190 148 222
rect 116 110 148 142
rect 218 110 250 142
<< pdiffc >>
rect 14 614 46 646
rect 116 614 148 646
rect 116 544 148 576
rect 116 474 148 506
rect 218 614 250 646
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 68 446 94 460
rect 170 446 196 460
rect 28 432 213 446
rect 28 400 42 432
rect 74 400 213 432
rect 28 386 213 400
rect 68 236 94 386
rect 170 236 196 386
rect 68 60 94 96
rect 170 60 196 96
<< polycont >>
rect 42 400 74 432
<< metal1 >>
rect 14 646 46 800
rect 14 604 46 614
rect 116 646 148 656
rect 116 576 148 614
rect 218 646 250 800
rect 218 604 250 614
rect 116 506 148 544
rect 42 432 74 442
rect 42 390 74 400
rect 116 222 148 474
rect 116 142 148 190
rect 4 110 14 142
rect 46 110 56 142
rect 208 110 218 142
rect 250 110 260 142
rect 14 -44 46 110
rect 116 100 148 110
rect 218 -44 250 110
<< properties >>
string hapra_columns g1 0.405 g2 0.915 out 0.660 supply1 0.150 supply2 1.170
string hapra_pads g1 IN r3 0.290 g2 IN r3 0.915
string hapra_width 1.320
<< end >>
