magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797715594
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
rect 374 96 400 236
rect 476 96 502 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
rect 272 460 298 660
rect 374 460 400 660
rect 476 460 502 660
<< ndiff >>
rect 0 142 68 236
rect 0 110 14 142
rect 46 110 68 142
rect 0 96 68 110
rect 94 142 170 236
rect 94 110 116 142
rect 148 110 170 142
rect 94 96 170 110
rect 196 142 272 236
rect 196 110 218 142
rect 250 110 272 142
rect 196 96 272 110
rect 298 96 374 236
rect 400 222 476 236
rect 400 190 422 222
rect 454 190 476 222
rect 400 142 476 190
rect 400 110 422 142
rect 454 110 476 142
rect 400 96 476 110
rect 502 142 570 236
rect 502 110 524 142
rect 556 110 570 142
rect 502 96 570 110
<< pdiff >>
rect 0 646 68 660
rect 0 614 14 646
rect 46 614 68 646
rect 0 460 68 614
rect 94 646 170 660
rect 94 614 116 646
rect 148 614 170 646
rect 94 460 170 614
rect 196 646 272 660
rect 196 614 218 646
rect 250 614 272 646
rect 196 460 272 614
rect 298 460 374 660
rect 400 646 476 660
rect 400 614 422 646
rect 454 614 476 646
rect 400 576 476 614
rect 400 544 422 576
rect 454 544 476 576
rect 400 506 476 544
rect 400 474 422 506
rect 454 474 476 506
rect 400 460 476 474
rect 502 646 570 660
rect 502 614 524 646
rect 556 614 570 646
rect 502 460 570 614
<< ndiffc >>
rect 14 110 46 142
rect 116 110 148 142
rect 218 110 250 142
rect 422 190 454 222
rect 422 110 454 142
rect 524 110 556 142
<< pdiffc >>
rect 14 614 46 646
rect 116 614 148 646
rect 218 614 250 646
rect 422 614 454 646
rect 422 544 454 576
rect 422 474 454 506
rect 524 614 556 646
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 272 660 298 696
rect 374 660 400 696
rect 476 660 502 696
rect 68 310 94 460
rect 170 446 196 460
rect 272 446 298 460
rect 153 432 213 446
rect 153 400 167 432
rect 199 400 213 432
rect 153 386 213 400
rect 255 432 315 446
rect 255 400 269 432
rect 301 400 315 432
rect 255 386 315 400
rect 51 296 111 310
rect 51 264 65 296
rect 97 264 111 296
rect 51 250 111 264
rect 68 236 94 250
rect 170 236 196 386
rect 272 236 298 386
rect 374 310 400 460
rect 340 296 400 310
rect 340 264 354 296
rect 386 264 400 296
rect 340 250 400 264
rect 374 236 400 250
rect 476 378 502 460
rect 476 364 542 378
rect 476 332 496 364
rect 528 332 542 364
rect 476 318 542 332
rect 476 236 502 318
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
rect 374 60 400 96
rect 476 60 502 96
<< polycont >>
rect 167 400 199 432
rect 269 400 301 432
rect 65 264 97 296
rect 354 264 386 296
rect 496 332 528 364
<< metal1 >>
rect 14 646 46 800
rect 14 604 46 614
rect 100 654 164 664
rect 100 614 112 654
rect 152 614 164 654
rect 100 604 164 614
rect 218 646 250 800
rect 218 604 250 614
rect 422 646 454 656
rect 422 576 454 614
rect 508 654 572 664
rect 508 614 520 654
rect 560 614 572 654
rect 508 604 572 614
rect 422 506 454 544
rect 157 400 167 432
rect 199 400 209 432
rect 259 400 269 432
rect 301 400 311 432
rect 354 296 386 306
rect 55 264 65 296
rect 97 264 107 296
rect 354 254 386 264
rect 422 222 454 474
rect 496 364 528 374
rect 496 322 528 332
rect 100 144 164 154
rect 4 110 14 142
rect 46 110 56 142
rect 14 -44 46 110
rect 100 104 112 144
rect 152 104 164 144
rect 422 142 454 190
rect 208 110 218 142
rect 250 110 260 142
rect 100 94 164 104
rect 218 -44 250 110
rect 422 100 454 110
rect 508 144 572 154
rect 508 104 520 144
rect 560 104 572 144
rect 508 94 572 104
<< via1 >>
rect 112 646 152 654
rect 112 614 116 646
rect 116 614 148 646
rect 148 614 152 646
rect 520 646 560 654
rect 520 614 524 646
rect 524 614 556 646
rect 556 614 560 646
rect 112 142 152 144
rect 112 110 116 142
rect 116 110 148 142
rect 148 110 152 142
rect 112 104 152 110
rect 520 142 560 144
rect 520 110 524 142
rect 524 110 556 142
rect 556 110 560 142
rect 520 104 560 110
<< metal2 >>
rect 112 654 152 663
rect 520 654 560 663
rect 152 614 520 654
rect 112 605 152 614
rect 520 605 560 614
rect 112 144 152 153
rect 520 144 560 153
rect 152 104 520 144
rect 112 95 152 104
rect 520 95 560 104
<< properties >>
string hapra_columns g1 0.405 g2 0.915 g3 1.425 g4 1.935 g5 2.445 n1a 0.660 n1b 2.700 n2 1.580 vss1 0.150 vss2 1.170 y 2.190
string hapra_pads g1 B r1 0.405 g2 A r3 0.915 g3 A r3 1.425 g4 B r1 1.850 g5 C r2 2.560
string hapra_width 2.850
<< end >>
