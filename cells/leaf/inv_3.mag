magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797819935
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
rect 272 460 298 660
<< ndiff >>
rect 0 222 68 236
rect 0 190 14 222
rect 46 190 68 222
rect 0 142 68 190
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
rect 196 222 272 236
rect 196 190 218 222
rect 250 190 272 222
rect 196 142 272 190
rect 196 110 218 142
rect 250 110 272 142
rect 196 96 272 110
rect 298 222 366 236
rect 298 190 320 222
rect 352 190 366 222
rect 298 142 366 190
rect 298 110 320 142
rect 352 110 366 142
rect 298 96 366 110
<< pdiff >>
rect 0 646 68 660
rect 0 614 14 646
rect 46 614 68 646
rect 0 576 68 614
rect 0 544 14 576
rect 46 544 68 576
rect 0 506 68 544
rect 0 474 14 506
rect 46 474 68 506
rect 0 460 68 474
rect 94 646 170 660
rect 94 614 116 646
rect 148 614 170 646
rect 94 562 170 614
rect 94 530 116 562
rect 148 530 170 562
rect 94 460 170 530
rect 196 646 272 660
rect 196 614 218 646
rect 250 614 272 646
rect 196 576 272 614
rect 196 544 218 576
rect 250 544 272 576
rect 196 506 272 544
rect 196 474 218 506
rect 250 474 272 506
rect 196 460 272 474
rect 298 646 366 660
rect 298 614 320 646
rect 352 614 366 646
rect 298 562 366 614
rect 298 530 320 562
rect 352 530 366 562
rect 298 460 366 530
<< ndiffc >>
rect 14 190 46 222
rect 14 110 46 142
rect 116 190 148 222
rect 116 110 148 142
rect 218 190 250 222
rect 218 110 250 142
rect 320 190 352 222
rect 320 110 352 142
<< pdiffc >>
rect 14 614 46 646
rect 14 544 46 576
rect 14 474 46 506
rect 116 614 148 646
rect 116 530 148 562
rect 218 614 250 646
rect 218 544 250 576
rect 218 474 250 506
rect 320 614 352 646
rect 320 530 352 562
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 272 660 298 696
rect 68 446 94 460
rect 170 446 196 460
rect 272 446 298 460
rect 51 432 338 446
rect 51 400 292 432
rect 324 400 338 432
rect 51 386 338 400
rect 68 236 94 386
rect 170 236 196 386
rect 272 236 298 386
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
<< polycont >>
rect 292 400 324 432
<< metal1 >>
rect 14 646 46 656
rect 14 576 46 614
rect 14 506 46 544
rect 116 646 148 800
rect 116 562 148 614
rect 116 520 148 530
rect 218 646 250 656
rect 218 576 250 614
rect 14 296 46 474
rect 218 506 250 544
rect 320 646 352 800
rect 320 562 352 614
rect 320 520 352 530
rect 218 296 250 474
rect 292 432 324 442
rect 292 390 324 400
rect 14 258 250 296
rect 14 222 46 258
rect 218 222 250 258
rect 106 190 116 222
rect 148 190 158 222
rect 310 190 320 222
rect 352 190 362 222
rect 14 142 46 190
rect 14 100 46 110
rect 116 142 148 190
rect 116 -44 148 110
rect 218 142 250 190
rect 218 100 250 110
rect 320 142 352 190
rect 320 -44 352 110
<< properties >>
string hapra_columns g1 0.405 g2 0.915 g3 1.425 out1 0.150 out2 1.170 supply 1.680 supply1 0.660
string hapra_pads g1 IN r3 0.405 g2 IN r3 0.915 g3 IN r3 1.540
string hapra_width 1.830
<< end >>
