magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797769163
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
rect 374 96 400 236
rect 476 96 502 236
rect 578 96 604 236
<< pmos >>
rect 68 460 94 660
rect 272 460 298 660
rect 374 460 400 660
rect 476 460 502 660
rect 578 460 604 660
<< ndiff >>
rect 0 142 68 236
rect 0 110 14 142
rect 46 110 68 142
rect 0 96 68 110
rect 94 96 170 236
rect 196 96 272 236
rect 298 142 374 236
rect 298 110 320 142
rect 352 110 374 142
rect 298 96 374 110
rect 400 96 476 236
rect 502 142 578 236
rect 502 110 524 142
rect 556 110 578 142
rect 502 96 578 110
rect 604 222 672 236
rect 604 190 626 222
rect 658 190 672 222
rect 604 142 672 190
rect 604 110 626 142
rect 658 110 672 142
rect 604 96 672 110
<< pdiff >>
rect 0 646 68 660
rect 0 614 14 646
rect 46 614 68 646
rect 0 460 68 614
rect 94 506 162 660
rect 94 474 116 506
rect 148 474 162 506
rect 94 460 162 474
rect 204 646 272 660
rect 204 614 218 646
rect 250 614 272 646
rect 204 460 272 614
rect 298 506 374 660
rect 298 474 320 506
rect 352 474 374 506
rect 298 460 374 474
rect 400 506 476 660
rect 400 474 422 506
rect 454 474 476 506
rect 400 460 476 474
rect 502 646 578 660
rect 502 614 524 646
rect 556 614 578 646
rect 502 460 578 614
rect 604 646 672 660
rect 604 614 626 646
rect 658 614 672 646
rect 604 576 672 614
rect 604 544 626 576
rect 658 544 672 576
rect 604 506 672 544
rect 604 474 626 506
rect 658 474 672 506
rect 604 460 672 474
<< ndiffc >>
rect 14 110 46 142
rect 320 110 352 142
rect 524 110 556 142
rect 626 190 658 222
rect 626 110 658 142
<< pdiffc >>
rect 14 614 46 646
rect 116 474 148 506
rect 218 614 250 646
rect 320 474 352 506
rect 422 474 454 506
rect 524 614 556 646
rect 626 614 658 646
rect 626 544 658 576
rect 626 474 658 506
<< poly >>
rect 68 660 94 696
rect 272 660 298 696
rect 374 660 400 696
rect 476 660 502 696
rect 578 660 604 696
rect 68 446 94 460
rect 35 432 95 446
rect 35 400 49 432
rect 81 400 95 432
rect 35 386 95 400
rect 68 236 94 386
rect 133 364 196 378
rect 133 332 147 364
rect 179 332 196 364
rect 133 318 196 332
rect 170 236 196 318
rect 272 310 298 460
rect 374 310 400 460
rect 476 378 502 460
rect 578 446 604 460
rect 538 432 604 446
rect 538 400 552 432
rect 584 400 604 432
rect 538 386 604 400
rect 441 364 502 378
rect 441 332 455 364
rect 487 332 502 364
rect 441 318 502 332
rect 235 296 298 310
rect 235 264 249 296
rect 281 264 298 296
rect 235 250 298 264
rect 341 296 401 310
rect 341 264 355 296
rect 387 264 401 296
rect 341 250 401 264
rect 272 236 298 250
rect 374 236 400 250
rect 476 236 502 318
rect 578 236 604 386
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
rect 374 60 400 96
rect 476 60 502 96
rect 578 60 604 96
<< polycont >>
rect 49 400 81 432
rect 147 332 179 364
rect 552 400 584 432
rect 455 332 487 364
rect 249 264 281 296
rect 355 264 387 296
<< metal1 >>
rect 14 646 46 800
rect 14 604 46 614
rect 218 646 250 800
rect 218 604 250 614
rect 524 646 556 800
rect 524 604 556 614
rect 626 646 658 656
rect 626 576 658 614
rect 406 517 470 526
rect 106 474 116 506
rect 148 474 320 506
rect 352 474 362 506
rect 406 477 418 517
rect 458 506 470 517
rect 626 506 658 544
rect 458 477 584 506
rect 406 474 422 477
rect 454 474 584 477
rect 406 468 470 474
rect 552 432 584 474
rect 39 400 49 432
rect 81 400 91 432
rect 552 390 584 400
rect 137 332 147 364
rect 179 332 189 364
rect 445 332 455 364
rect 487 332 497 364
rect 239 264 249 296
rect 281 264 291 296
rect 345 264 355 296
rect 387 264 397 296
rect 626 222 658 474
rect 310 144 470 154
rect 310 142 418 144
rect 4 110 14 142
rect 46 110 56 142
rect 310 110 320 142
rect 352 110 418 142
rect 14 -44 46 110
rect 310 104 418 110
rect 458 104 470 144
rect 626 142 658 190
rect 514 110 524 142
rect 556 110 566 142
rect 310 94 470 104
rect 524 -44 556 110
rect 626 100 658 110
<< via1 >>
rect 418 506 458 517
rect 418 477 422 506
rect 422 477 454 506
rect 454 477 458 506
rect 418 104 458 144
<< metal2 >>
rect 418 517 458 526
rect 418 144 458 477
rect 418 95 458 104
<< properties >>
string hapra_columns g2 0.405 g3 0.915 g4 1.425 g5 1.935 g6 2.445 g7 2.955 n3 2.190 n5 0.660 s 3.210 sn 1.680 vdd1 1.170 vss1 0.150 vss2 2.700
string hapra_pads g2 A r3 0.325 g3 CI r2 0.815 g4 B r1 1.325 g5 CON r1 1.855 g6 CI r2 2.355 g7 SN r3 2.840
string hapra_width 3.360
<< end >>
