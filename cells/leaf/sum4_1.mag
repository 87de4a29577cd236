magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797721870
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
rect 374 96 400 236
rect 476 96 502 236
rect 578 96 604 236
rect 680 96 706 236
<< pmos >>
rect 68 460 94 660
rect 272 460 298 660
rect 374 460 400 660
rect 476 460 502 660
rect 578 460 604 660
rect 680 460 706 660
<< ndiff >>
rect 0 222 68 236
rect 0 190 14 222
rect 46 190 68 222
rect 0 142 68 190
rect 0 110 14 142
rect 46 110 68 142
rect 0 96 68 110
rect 94 142 170 236
rect 94 110 116 142
rect 148 110 170 142
rect 94 96 170 110
rect 196 96 272 236
rect 298 96 374 236
rect 400 142 476 236
rect 400 110 422 142
rect 454 110 476 142
rect 400 96 476 110
rect 502 96 578 236
rect 604 142 680 236
rect 604 110 626 142
rect 658 110 680 142
rect 604 96 680 110
rect 706 222 774 236
rect 706 190 728 222
rect 760 190 774 222
rect 706 142 774 190
rect 706 110 728 142
rect 760 110 774 142
rect 706 96 774 110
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
rect 94 646 162 660
rect 94 614 116 646
rect 148 614 162 646
rect 94 460 162 614
rect 204 506 272 660
rect 204 474 218 506
rect 250 474 272 506
rect 204 460 272 474
rect 298 646 374 660
rect 298 614 320 646
rect 352 614 374 646
rect 298 460 374 614
rect 400 506 476 660
rect 400 474 422 506
rect 454 474 476 506
rect 400 460 476 474
rect 502 506 578 660
rect 502 474 524 506
rect 556 474 578 506
rect 502 460 578 474
rect 604 646 680 660
rect 604 614 626 646
rect 658 614 680 646
rect 604 460 680 614
rect 706 646 774 660
rect 706 614 728 646
rect 760 614 774 646
rect 706 576 774 614
rect 706 544 728 576
rect 760 544 774 576
rect 706 506 774 544
rect 706 474 728 506
rect 760 474 774 506
rect 706 460 774 474
<< ndiffc >>
rect 14 190 46 222
rect 14 110 46 142
rect 116 110 148 142
rect 422 110 454 142
rect 626 110 658 142
rect 728 190 760 222
rect 728 110 760 142
<< pdiffc >>
rect 14 614 46 646
rect 14 544 46 576
rect 14 474 46 506
rect 116 614 148 646
rect 218 474 250 506
rect 320 614 352 646
rect 422 474 454 506
rect 524 474 556 506
rect 626 614 658 646
rect 728 614 760 646
rect 728 544 760 576
rect 728 474 760 506
<< poly >>
rect 68 660 94 696
rect 272 660 298 696
rect 374 660 400 696
rect 476 660 502 696
rect 578 660 604 696
rect 680 660 706 696
rect 68 378 94 460
rect 272 378 298 460
rect 68 364 213 378
rect 68 332 92 364
rect 124 332 167 364
rect 199 332 213 364
rect 68 318 213 332
rect 255 364 315 378
rect 255 332 269 364
rect 301 332 315 364
rect 255 318 315 332
rect 68 236 94 318
rect 170 236 196 318
rect 272 236 298 318
rect 374 310 400 460
rect 476 446 502 460
rect 439 432 502 446
rect 439 400 453 432
rect 485 400 502 432
rect 439 386 502 400
rect 374 296 437 310
rect 374 264 391 296
rect 423 264 437 296
rect 374 250 437 264
rect 374 236 400 250
rect 476 236 502 386
rect 578 378 604 460
rect 680 446 706 460
rect 640 432 706 446
rect 640 400 654 432
rect 686 400 706 432
rect 640 386 706 400
rect 541 364 604 378
rect 541 332 555 364
rect 587 332 604 364
rect 541 318 604 332
rect 578 236 604 318
rect 680 236 706 386
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
rect 374 60 400 96
rect 476 60 502 96
rect 578 60 604 96
rect 680 60 706 96
<< polycont >>
rect 92 332 124 364
rect 167 332 199 364
rect 269 332 301 364
rect 453 400 485 432
rect 391 264 423 296
rect 654 400 686 432
rect 555 332 587 364
<< metal1 >>
rect 14 646 46 656
rect 14 576 46 614
rect 116 646 148 800
rect 116 604 148 614
rect 320 646 352 800
rect 320 604 352 614
rect 626 646 658 800
rect 626 604 658 614
rect 728 646 760 656
rect 14 506 46 544
rect 728 576 760 614
rect 508 517 572 526
rect 208 474 218 506
rect 250 474 422 506
rect 454 474 464 506
rect 508 477 520 517
rect 560 506 572 517
rect 728 506 760 544
rect 560 477 686 506
rect 508 474 524 477
rect 556 474 686 477
rect 14 222 46 474
rect 508 468 572 474
rect 654 432 686 474
rect 443 400 453 432
rect 485 400 495 432
rect 654 390 686 400
rect 82 332 92 364
rect 124 332 134 364
rect 157 332 167 364
rect 199 332 209 364
rect 259 332 269 364
rect 301 332 311 364
rect 545 332 555 364
rect 587 332 597 364
rect 381 264 391 296
rect 423 264 433 296
rect 14 142 46 190
rect 728 222 760 474
rect 406 144 470 154
rect 106 110 116 142
rect 148 110 158 142
rect 14 100 46 110
rect 116 -44 148 110
rect 406 104 418 144
rect 458 104 470 144
rect 728 142 760 190
rect 616 110 626 142
rect 658 110 668 142
rect 406 94 470 104
rect 626 -44 658 110
rect 728 100 760 110
<< via1 >>
rect 520 506 560 517
rect 520 477 524 506
rect 524 477 556 506
rect 556 477 560 506
rect 418 142 458 144
rect 418 110 422 142
rect 422 110 454 142
rect 454 110 458 142
rect 418 104 458 110
<< metal2 >>
rect 520 517 560 526
rect 418 477 520 517
rect 418 144 458 477
rect 520 468 560 477
rect 418 95 458 104
<< properties >>
string hapra_columns con 0.150 g1 0.405 g2 0.915 g3 1.425 g4 1.935 g5 2.445 g6 2.955 g7 3.465 n3 2.700 n5 1.170 s 3.720 sn 2.190 vdd1 1.680 vss1 0.660 vss2 3.210
string hapra_pads g1 A r2 0.540 g2 A r2 0.915 g3 CI r2 1.425 g4 B r1 2.035 g5 CON r3 2.345 g6 CI r2 2.855 g7 SN r3 3.350
string hapra_width 3.870
<< end >>
