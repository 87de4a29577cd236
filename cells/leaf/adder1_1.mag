magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797771602
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
rect 374 96 400 236
rect 476 96 502 236
rect 578 96 604 236
rect 680 96 706 236
rect 884 96 910 236
rect 986 96 1012 236
rect 1088 96 1114 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
rect 272 460 298 660
rect 374 460 400 660
rect 578 460 604 660
rect 680 460 706 660
rect 782 460 808 660
rect 884 460 910 660
rect 986 460 1012 660
rect 1088 460 1114 660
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
rect 298 142 374 236
rect 298 110 320 142
rect 352 110 374 142
rect 298 96 374 110
rect 400 96 476 236
rect 502 96 578 236
rect 604 142 680 236
rect 604 110 626 142
rect 658 110 680 142
rect 604 96 680 110
rect 706 142 774 236
rect 706 110 728 142
rect 760 110 774 142
rect 706 96 774 110
rect 816 142 884 236
rect 816 110 830 142
rect 862 110 884 142
rect 816 96 884 110
rect 910 222 986 236
rect 910 190 932 222
rect 964 190 986 222
rect 910 96 986 190
rect 1012 142 1088 236
rect 1012 110 1034 142
rect 1066 110 1088 142
rect 1012 96 1088 110
rect 1114 222 1182 236
rect 1114 190 1136 222
rect 1168 190 1182 222
rect 1114 142 1182 190
rect 1114 110 1136 142
rect 1168 110 1182 142
rect 1114 96 1182 110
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
rect 94 460 170 614
rect 196 506 272 660
rect 196 474 218 506
rect 250 474 272 506
rect 196 460 272 474
rect 298 506 374 660
rect 298 474 320 506
rect 352 474 374 506
rect 298 460 374 474
rect 400 646 468 660
rect 400 614 422 646
rect 454 614 468 646
rect 400 460 468 614
rect 510 506 578 660
rect 510 474 524 506
rect 556 474 578 506
rect 510 460 578 474
rect 604 646 680 660
rect 604 614 626 646
rect 658 614 680 646
rect 604 460 680 614
rect 706 460 782 660
rect 808 506 884 660
rect 808 474 830 506
rect 862 474 884 506
rect 808 460 884 474
rect 910 460 986 660
rect 1012 646 1088 660
rect 1012 614 1034 646
rect 1066 614 1088 646
rect 1012 460 1088 614
rect 1114 646 1182 660
rect 1114 614 1136 646
rect 1168 614 1182 646
rect 1114 576 1182 614
rect 1114 544 1136 576
rect 1168 544 1182 576
rect 1114 506 1182 544
rect 1114 474 1136 506
rect 1168 474 1182 506
rect 1114 460 1182 474
<< ndiffc >>
rect 14 190 46 222
rect 14 110 46 142
rect 116 110 148 142
rect 320 110 352 142
rect 626 110 658 142
rect 728 110 760 142
rect 830 110 862 142
rect 932 190 964 222
rect 1034 110 1066 142
rect 1136 190 1168 222
rect 1136 110 1168 142
<< pdiffc >>
rect 14 614 46 646
rect 14 544 46 576
rect 14 474 46 506
rect 116 614 148 646
rect 218 474 250 506
rect 320 474 352 506
rect 422 614 454 646
rect 524 474 556 506
rect 626 614 658 646
rect 830 474 862 506
rect 1034 614 1066 646
rect 1136 614 1168 646
rect 1136 544 1168 576
rect 1136 474 1168 506
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 272 660 298 696
rect 374 660 400 696
rect 578 660 604 696
rect 680 660 706 696
rect 782 660 808 696
rect 884 660 910 696
rect 986 660 1012 696
rect 1088 660 1114 696
rect 68 446 94 460
rect 68 432 128 446
rect 68 400 82 432
rect 114 400 128 432
rect 68 386 128 400
rect 68 236 94 386
rect 170 310 196 460
rect 272 310 298 460
rect 374 310 400 460
rect 578 446 604 460
rect 680 446 706 460
rect 578 432 644 446
rect 578 400 598 432
rect 630 400 644 432
rect 578 386 644 400
rect 680 432 740 446
rect 680 400 694 432
rect 726 400 740 432
rect 680 386 740 400
rect 459 364 519 378
rect 459 332 473 364
rect 505 332 519 364
rect 459 318 519 332
rect 153 296 213 310
rect 153 264 167 296
rect 199 264 213 296
rect 153 250 213 264
rect 255 296 315 310
rect 255 264 269 296
rect 301 264 315 296
rect 255 250 315 264
rect 357 296 417 310
rect 357 264 371 296
rect 403 264 417 296
rect 357 250 417 264
rect 170 236 196 250
rect 272 236 298 250
rect 374 236 400 250
rect 476 236 502 318
rect 578 236 604 386
rect 680 236 706 386
rect 782 310 808 460
rect 884 446 910 460
rect 867 432 927 446
rect 867 400 881 432
rect 913 400 927 432
rect 867 386 927 400
rect 765 296 825 310
rect 765 264 779 296
rect 811 264 825 296
rect 765 250 825 264
rect 884 236 910 386
rect 986 310 1012 460
rect 1088 446 1114 460
rect 1048 432 1114 446
rect 1048 400 1062 432
rect 1094 400 1114 432
rect 1048 386 1114 400
rect 969 296 1029 310
rect 969 264 983 296
rect 1015 264 1029 296
rect 969 250 1029 264
rect 986 236 1012 250
rect 1088 236 1114 386
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
rect 374 60 400 96
rect 476 60 502 96
rect 578 60 604 96
rect 680 60 706 96
rect 884 60 910 96
rect 986 60 1012 96
rect 1088 60 1114 96
<< polycont >>
rect 82 400 114 432
rect 598 400 630 432
rect 694 400 726 432
rect 473 332 505 364
rect 167 264 199 296
rect 269 264 301 296
rect 371 264 403 296
rect 881 400 913 432
rect 779 264 811 296
rect 1062 400 1094 432
rect 983 264 1015 296
<< metal1 >>
rect 14 646 46 656
rect 14 576 46 614
rect 116 646 148 800
rect 116 604 148 614
rect 422 646 454 800
rect 422 604 454 614
rect 626 646 658 800
rect 626 604 658 614
rect 1034 646 1066 800
rect 1034 604 1066 614
rect 1136 646 1168 656
rect 14 506 46 544
rect 1136 576 1168 614
rect 202 517 266 526
rect 202 506 214 517
rect 14 222 46 474
rect 82 477 214 506
rect 254 477 266 517
rect 1136 506 1168 544
rect 82 474 218 477
rect 250 474 266 477
rect 310 474 320 506
rect 352 474 524 506
rect 556 474 566 506
rect 820 474 830 506
rect 862 474 1094 506
rect 82 432 114 474
rect 202 468 266 474
rect 1062 432 1094 474
rect 588 400 598 432
rect 630 400 640 432
rect 684 400 694 432
rect 726 400 736 432
rect 871 400 881 432
rect 913 400 923 432
rect 82 390 114 400
rect 463 332 473 364
rect 505 332 515 364
rect 157 264 167 296
rect 199 264 209 296
rect 259 264 269 296
rect 301 264 311 296
rect 361 264 371 296
rect 403 264 413 296
rect 769 264 779 296
rect 811 264 821 296
rect 973 264 983 296
rect 1015 264 1025 296
rect 269 222 301 264
rect 1062 222 1094 400
rect 269 190 932 222
rect 964 190 1094 222
rect 1136 222 1168 474
rect 14 142 46 190
rect 202 144 266 154
rect 106 110 116 142
rect 148 110 158 142
rect 14 100 46 110
rect 116 -44 148 110
rect 202 104 214 144
rect 254 142 266 144
rect 1136 142 1168 190
rect 254 110 320 142
rect 352 110 362 142
rect 616 110 626 142
rect 658 110 668 142
rect 718 110 728 142
rect 760 110 830 142
rect 862 110 872 142
rect 1024 110 1034 142
rect 1066 110 1076 142
rect 254 104 266 110
rect 202 94 266 104
rect 626 -44 658 110
rect 1034 -44 1066 110
rect 1136 100 1168 110
<< via1 >>
rect 214 506 254 517
rect 214 477 218 506
rect 218 477 250 506
rect 250 477 254 506
rect 214 104 254 144
<< metal2 >>
rect 214 517 254 526
rect 214 144 254 477
rect 214 95 254 104
<< properties >>
string hapra_columns co 5.760 con 4.740 g1 0.405 g10 4.995 g11 5.505 g2 0.915 g3 1.425 g4 1.935 g5 2.445 g6 2.955 g7 3.465 g8 3.975 g9 4.485 n1a 3.720 n1b 4.230 p3a 1.680 p3b 2.700 s 0.150 sn 1.170 supply1 0.660 supply2 3.210 supply3 5.250 vdd 2.190
string hapra_pads g1 SN r3 0.490 g10 B r1 4.995 g11 CON r3 5.390 g2 CI r1 0.915 g3 CON r1 1.425 g4 B r1 1.935 g5 CI r2 2.445 g6 A r3 3.070 g7 A r3 3.550 g8 B r1 3.975 g9 CI r3 4.485
string hapra_width 5.910
<< end >>
