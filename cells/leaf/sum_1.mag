magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797715632
<< nmos >>
rect 68 96 94 236
rect 130 96 156 236
rect 192 96 218 236
rect 294 96 320 236
rect 396 96 422 236
rect 498 96 524 236
rect 600 96 626 236
<< pmos >>
rect 68 460 94 660
rect 130 460 156 660
rect 192 460 218 660
rect 294 460 320 660
rect 396 460 422 660
rect 498 460 524 660
rect 600 460 626 660
<< ndiff >>
rect 0 142 68 236
rect 0 110 14 142
rect 46 110 68 142
rect 0 96 68 110
rect 94 96 130 236
rect 156 96 192 236
rect 218 142 294 236
rect 218 110 240 142
rect 272 110 294 142
rect 218 96 294 110
rect 320 222 396 236
rect 320 190 342 222
rect 374 190 396 222
rect 320 96 396 190
rect 422 142 498 236
rect 422 110 444 142
rect 476 110 498 142
rect 422 96 498 110
rect 524 222 600 236
rect 524 190 546 222
rect 578 190 600 222
rect 524 96 600 190
rect 626 222 698 236
rect 626 190 652 222
rect 684 190 698 222
rect 626 142 698 190
rect 626 110 652 142
rect 684 110 698 142
rect 626 96 698 110
<< pdiff >>
rect 0 506 68 660
rect 0 474 14 506
rect 46 474 68 506
rect 0 460 68 474
rect 94 460 130 660
rect 156 460 192 660
rect 218 646 294 660
rect 218 614 240 646
rect 272 614 294 646
rect 218 460 294 614
rect 320 506 396 660
rect 320 474 342 506
rect 374 474 396 506
rect 320 460 396 474
rect 422 646 498 660
rect 422 614 444 646
rect 476 614 498 646
rect 422 460 498 614
rect 524 506 600 660
rect 524 474 546 506
rect 578 474 600 506
rect 524 460 600 474
rect 626 646 698 660
rect 626 614 652 646
rect 684 614 698 646
rect 626 576 698 614
rect 626 544 652 576
rect 684 544 698 576
rect 626 506 698 544
rect 626 474 652 506
rect 684 474 698 506
rect 626 460 698 474
<< ndiffc >>
rect 14 110 46 142
rect 240 110 272 142
rect 342 190 374 222
rect 444 110 476 142
rect 546 190 578 222
rect 652 190 684 222
rect 652 110 684 142
<< pdiffc >>
rect 14 474 46 506
rect 240 614 272 646
rect 342 474 374 506
rect 444 614 476 646
rect 546 474 578 506
rect 652 614 684 646
rect 652 544 684 576
rect 652 474 684 506
<< poly >>
rect 68 660 94 696
rect 130 660 156 696
rect 192 660 218 696
rect 294 660 320 696
rect 396 660 422 696
rect 498 660 524 696
rect 600 660 626 696
rect 68 440 94 460
rect 40 414 94 440
rect 40 310 66 414
rect 130 378 156 460
rect 192 446 218 460
rect 192 432 258 446
rect 192 414 212 432
rect 198 400 212 414
rect 244 400 258 432
rect 198 386 258 400
rect 102 364 162 378
rect 102 332 116 364
rect 148 332 162 364
rect 102 318 162 332
rect 6 296 66 310
rect 6 264 20 296
rect 52 282 66 296
rect 52 264 94 282
rect 6 250 94 264
rect 68 236 94 250
rect 130 236 156 318
rect 198 282 224 386
rect 192 256 224 282
rect 294 378 320 460
rect 294 364 354 378
rect 294 332 308 364
rect 340 332 354 364
rect 294 318 354 332
rect 192 236 218 256
rect 294 236 320 318
rect 396 310 422 460
rect 498 446 524 460
rect 481 432 541 446
rect 481 400 495 432
rect 527 400 541 432
rect 481 386 541 400
rect 390 296 450 310
rect 390 264 404 296
rect 436 264 450 296
rect 390 250 450 264
rect 396 236 422 250
rect 498 236 524 386
rect 600 310 626 460
rect 560 296 626 310
rect 560 264 574 296
rect 606 264 626 296
rect 560 250 626 264
rect 600 236 626 250
rect 68 60 94 96
rect 130 60 156 96
rect 192 60 218 96
rect 294 60 320 96
rect 396 60 422 96
rect 498 60 524 96
rect 600 60 626 96
<< polycont >>
rect 212 400 244 432
rect 116 332 148 364
rect 20 264 52 296
rect 308 332 340 364
rect 495 400 527 432
rect 404 264 436 296
rect 574 264 606 296
<< metal1 >>
rect 240 646 272 800
rect 240 604 272 614
rect 444 646 476 800
rect 444 604 476 614
rect 652 646 684 656
rect 652 576 684 614
rect -2 517 62 526
rect -2 477 10 517
rect 50 477 62 517
rect 652 506 684 544
rect -2 474 14 477
rect 46 474 62 477
rect 332 474 342 506
rect 374 474 546 506
rect 578 474 588 506
rect -2 468 62 474
rect 202 400 212 432
rect 244 400 254 432
rect 485 400 495 432
rect 527 400 537 432
rect 106 332 116 364
rect 148 332 158 364
rect 298 332 308 364
rect 340 332 350 364
rect 482 300 616 301
rect 10 264 20 296
rect 52 264 62 296
rect 394 264 404 296
rect 436 264 446 296
rect 482 260 491 300
rect 531 296 616 300
rect 531 264 574 296
rect 606 264 616 296
rect 531 260 616 264
rect 482 259 616 260
rect 652 222 684 474
rect 332 190 342 222
rect 374 190 546 222
rect 578 190 588 222
rect 652 154 684 190
rect -2 144 62 154
rect -2 104 10 144
rect 50 104 62 144
rect 647 144 689 154
rect 230 110 240 142
rect 272 110 282 142
rect 434 110 444 142
rect 476 110 486 142
rect -2 94 62 104
rect 240 -44 272 110
rect 444 -44 476 110
rect 647 104 648 144
rect 688 104 689 144
rect 647 94 689 104
<< via1 >>
rect 10 506 50 517
rect 10 477 14 506
rect 14 477 46 506
rect 46 477 50 506
rect 491 260 531 300
rect 10 142 50 144
rect 10 110 14 142
rect 14 110 46 142
rect 46 110 50 142
rect 10 104 50 110
rect 648 142 688 144
rect 648 110 652 142
rect 652 110 684 142
rect 684 110 688 142
rect 648 104 688 110
<< metal2 >>
rect 10 517 50 526
rect 10 144 50 477
rect 491 300 531 309
rect 491 251 531 260
rect 648 144 688 153
rect 50 104 648 144
rect 10 95 50 104
rect 648 95 688 104
<< properties >>
string hapra_columns g10 1.535 g11 2.045 g12 2.555 g13 3.065 g7 0.405 g8 0.715 g9 1.025 n3a 1.790 n3b 2.810 n4 0.560 n5 0.870 sna 0.150 snb 3.340 vss3 1.280 vss4 2.300
string hapra_pads g10 CI r2 1.620 g11 B r1 2.100 g12 A r3 2.555 g13 CON r1 2.950 g7 B r1 0.180 g8 CI r2 0.660 g9 A r3 1.140
string hapra_width 3.490
<< end >>
