magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797719833
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
rect 334 96 360 236
rect 436 96 462 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
rect 272 460 298 660
rect 334 460 360 660
rect 436 460 462 660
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
rect 94 96 170 190
rect 196 142 272 236
rect 196 110 218 142
rect 250 110 272 142
rect 196 96 272 110
rect 298 96 334 236
rect 360 142 436 236
rect 360 110 382 142
rect 414 110 436 142
rect 360 96 436 110
rect 462 222 530 236
rect 462 190 484 222
rect 516 190 530 222
rect 462 96 530 190
<< pdiff >>
rect 0 646 68 660
rect 0 614 14 646
rect 46 614 68 646
rect 0 562 68 614
rect 0 530 14 562
rect 46 530 68 562
rect 0 460 68 530
rect 94 506 170 660
rect 94 474 116 506
rect 148 474 170 506
rect 94 460 170 474
rect 196 646 272 660
rect 196 614 218 646
rect 250 614 272 646
rect 196 460 272 614
rect 298 460 334 660
rect 360 646 436 660
rect 360 614 382 646
rect 414 614 436 646
rect 360 460 436 614
rect 462 506 530 660
rect 462 474 484 506
rect 516 474 530 506
rect 462 460 530 474
<< ndiffc >>
rect 14 190 46 222
rect 14 110 46 142
rect 116 190 148 222
rect 218 110 250 142
rect 382 110 414 142
rect 484 190 516 222
<< pdiffc >>
rect 14 614 46 646
rect 14 530 46 562
rect 116 474 148 506
rect 218 614 250 646
rect 382 614 414 646
rect 484 474 516 506
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 272 660 298 696
rect 334 660 360 696
rect 436 660 462 696
rect 68 446 94 460
rect 68 432 128 446
rect 68 400 82 432
rect 114 400 128 432
rect 68 386 128 400
rect 68 236 94 386
rect 170 310 196 460
rect 272 446 298 460
rect 238 432 298 446
rect 238 400 252 432
rect 284 400 298 432
rect 238 386 298 400
rect 155 296 215 310
rect 155 264 169 296
rect 201 264 215 296
rect 155 250 215 264
rect 170 236 196 250
rect 272 236 298 386
rect 334 310 360 460
rect 436 378 462 460
rect 431 364 491 378
rect 431 332 445 364
rect 477 332 491 364
rect 431 318 491 332
rect 334 296 394 310
rect 334 264 348 296
rect 380 264 394 296
rect 334 250 394 264
rect 334 236 360 250
rect 436 236 462 318
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
rect 334 60 360 96
rect 436 60 462 96
<< polycont >>
rect 82 400 114 432
rect 252 400 284 432
rect 169 264 201 296
rect 445 332 477 364
rect 348 264 380 296
<< metal1 >>
rect 14 646 46 800
rect 14 562 46 614
rect 218 646 250 800
rect 218 604 250 614
rect 366 654 430 664
rect 366 614 378 654
rect 418 614 430 654
rect 366 604 430 614
rect 14 520 46 530
rect 106 474 116 506
rect 148 474 484 506
rect 516 474 526 506
rect 72 400 82 432
rect 114 400 124 432
rect 242 400 252 432
rect 284 400 294 432
rect 435 332 445 364
rect 477 332 487 364
rect 159 264 169 296
rect 201 264 211 296
rect 338 264 348 296
rect 380 264 390 296
rect 4 190 14 222
rect 46 190 56 222
rect 106 190 116 222
rect 148 190 484 222
rect 516 190 526 222
rect 14 142 46 190
rect 366 144 430 154
rect 208 110 218 142
rect 250 110 260 142
rect 14 -44 46 110
rect 218 -44 250 110
rect 366 104 378 144
rect 418 104 430 144
rect 366 94 430 104
<< via1 >>
rect 378 646 418 654
rect 378 614 382 646
rect 382 614 414 646
rect 414 614 418 646
rect 378 142 418 144
rect 378 110 382 142
rect 382 110 414 142
rect 414 110 418 142
rect 378 104 418 110
<< metal2 >>
rect 378 654 418 663
rect 378 144 418 614
rect 378 95 418 104
<< properties >>
string hapra_columns con 1.990 g2 0.405 g3 0.915 g4 1.425 g5 1.735 g6 2.245 n1a 0.660 n1b 2.500 n2 1.580 vss1 0.150 vss2 1.170
string hapra_pads g2 A r3 0.490 g3 B r1 0.925 g4 A r3 1.340 g5 B r1 1.820 g6 CI r2 2.305
string hapra_width 2.650
<< end >>
