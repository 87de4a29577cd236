magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797819991
<< nmos >>
rect 68 96 94 236
rect 170 96 196 236
rect 272 96 298 236
rect 374 96 400 236
rect 476 96 502 236
rect 578 96 604 236
rect 680 96 706 236
rect 742 96 768 236
rect 844 96 870 236
rect 946 96 972 236
rect 1048 96 1074 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
rect 272 460 298 660
rect 374 460 400 660
rect 476 460 502 660
rect 578 460 604 660
rect 680 460 706 660
rect 742 460 768 660
rect 844 460 870 660
rect 946 460 972 660
rect 1048 460 1074 660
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
rect 298 222 374 236
rect 298 190 320 222
rect 352 190 374 222
rect 298 96 374 190
rect 400 142 476 236
rect 400 110 422 142
rect 454 110 476 142
rect 400 96 476 110
rect 502 222 578 236
rect 502 190 524 222
rect 556 190 578 222
rect 502 96 578 190
rect 604 142 680 236
rect 604 110 626 142
rect 658 110 680 142
rect 604 96 680 110
rect 706 96 742 236
rect 768 142 844 236
rect 768 110 790 142
rect 822 110 844 142
rect 768 96 844 110
rect 870 222 946 236
rect 870 190 892 222
rect 924 190 946 222
rect 870 96 946 190
rect 972 142 1048 236
rect 972 110 994 142
rect 1026 110 1048 142
rect 972 96 1048 110
rect 1074 222 1142 236
rect 1074 190 1096 222
rect 1128 190 1142 222
rect 1074 96 1142 190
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
rect 298 506 374 660
rect 298 474 320 506
rect 352 474 374 506
rect 298 460 374 474
rect 400 646 476 660
rect 400 614 422 646
rect 454 614 476 646
rect 400 460 476 614
rect 502 506 578 660
rect 502 474 524 506
rect 556 474 578 506
rect 502 460 578 474
rect 604 646 680 660
rect 604 614 626 646
rect 658 614 680 646
rect 604 460 680 614
rect 706 460 742 660
rect 768 646 844 660
rect 768 614 790 646
rect 822 614 844 646
rect 768 460 844 614
rect 870 506 946 660
rect 870 474 892 506
rect 924 474 946 506
rect 870 460 946 474
rect 972 646 1048 660
rect 972 614 994 646
rect 1026 614 1048 646
rect 972 460 1048 614
rect 1074 506 1142 660
rect 1074 474 1096 506
rect 1128 474 1142 506
rect 1074 460 1142 474
<< ndiffc >>
rect 14 190 46 222
rect 14 110 46 142
rect 116 190 148 222
rect 218 110 250 142
rect 320 190 352 222
rect 422 110 454 142
rect 524 190 556 222
rect 626 110 658 142
rect 790 110 822 142
rect 892 190 924 222
rect 994 110 1026 142
rect 1096 190 1128 222
<< pdiffc >>
rect 14 614 46 646
rect 14 530 46 562
rect 116 474 148 506
rect 218 614 250 646
rect 320 474 352 506
rect 422 614 454 646
rect 524 474 556 506
rect 626 614 658 646
rect 790 614 822 646
rect 892 474 924 506
rect 994 614 1026 646
rect 1096 474 1128 506
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 272 660 298 696
rect 374 660 400 696
rect 476 660 502 696
rect 578 660 604 696
rect 680 660 706 696
rect 742 660 768 696
rect 844 660 870 696
rect 946 660 972 696
rect 1048 660 1074 696
rect 68 446 94 460
rect 68 432 128 446
rect 68 400 82 432
rect 114 400 128 432
rect 68 386 128 400
rect 68 236 94 386
rect 170 310 196 460
rect 272 446 298 460
rect 255 432 315 446
rect 255 400 269 432
rect 301 400 315 432
rect 255 386 315 400
rect 157 296 217 310
rect 157 264 171 296
rect 203 264 217 296
rect 157 250 217 264
rect 170 236 196 250
rect 272 236 298 386
rect 374 310 400 460
rect 476 446 502 460
rect 459 432 519 446
rect 459 400 473 432
rect 505 400 519 432
rect 459 386 519 400
rect 357 296 417 310
rect 357 264 371 296
rect 403 264 417 296
rect 357 250 417 264
rect 374 236 400 250
rect 476 236 502 386
rect 578 310 604 460
rect 680 446 706 460
rect 646 432 706 446
rect 646 400 660 432
rect 692 400 706 432
rect 646 386 706 400
rect 561 296 621 310
rect 561 264 575 296
rect 607 264 621 296
rect 561 250 621 264
rect 578 236 604 250
rect 680 236 706 386
rect 742 310 768 460
rect 844 378 870 460
rect 946 378 972 460
rect 1048 378 1074 460
rect 841 364 901 378
rect 841 332 855 364
rect 887 332 901 364
rect 841 318 901 332
rect 943 364 1003 378
rect 943 332 957 364
rect 989 332 1003 364
rect 943 318 1003 332
rect 1045 364 1105 378
rect 1045 332 1059 364
rect 1091 332 1105 364
rect 1045 318 1105 332
rect 742 296 802 310
rect 742 264 756 296
rect 788 264 802 296
rect 742 250 802 264
rect 742 236 768 250
rect 844 236 870 318
rect 946 236 972 318
rect 1048 236 1074 318
rect 68 60 94 96
rect 170 60 196 96
rect 272 60 298 96
rect 374 60 400 96
rect 476 60 502 96
rect 578 60 604 96
rect 680 60 706 96
rect 742 60 768 96
rect 844 60 870 96
rect 946 60 972 96
rect 1048 60 1074 96
<< polycont >>
rect 82 400 114 432
rect 269 400 301 432
rect 171 264 203 296
rect 473 400 505 432
rect 371 264 403 296
rect 660 400 692 432
rect 575 264 607 296
rect 855 332 887 364
rect 957 332 989 364
rect 1059 332 1091 364
rect 756 264 788 296
<< metal1 >>
rect 14 646 46 800
rect 14 562 46 614
rect 218 646 250 800
rect 218 604 250 614
rect 422 646 454 800
rect 422 604 454 614
rect 626 646 658 800
rect 626 604 658 614
rect 774 654 838 664
rect 774 614 786 654
rect 826 614 838 654
rect 774 604 838 614
rect 978 654 1042 664
rect 978 614 990 654
rect 1030 614 1042 654
rect 978 604 1042 614
rect 14 520 46 530
rect 106 474 116 506
rect 148 474 320 506
rect 352 474 524 506
rect 556 474 892 506
rect 924 474 1096 506
rect 1128 474 1138 506
rect 72 400 82 432
rect 114 400 124 432
rect 259 400 269 432
rect 301 400 311 432
rect 463 400 473 432
rect 505 400 515 432
rect 650 400 660 432
rect 692 400 702 432
rect 845 332 855 364
rect 887 332 897 364
rect 947 332 957 364
rect 989 332 999 364
rect 1049 332 1059 364
rect 1091 332 1101 364
rect 161 264 171 296
rect 203 264 213 296
rect 361 264 371 296
rect 403 264 413 296
rect 565 264 575 296
rect 607 264 617 296
rect 746 264 756 296
rect 788 264 798 296
rect 4 190 14 222
rect 46 190 56 222
rect 106 190 116 222
rect 148 190 320 222
rect 352 190 524 222
rect 556 190 892 222
rect 924 190 1096 222
rect 1128 190 1138 222
rect 14 142 46 190
rect 978 144 1042 154
rect 978 142 990 144
rect 208 110 218 142
rect 250 110 260 142
rect 412 110 422 142
rect 454 110 464 142
rect 616 110 626 142
rect 658 110 668 142
rect 780 110 790 142
rect 822 110 990 142
rect 14 -44 46 110
rect 218 -44 250 110
rect 422 -44 454 110
rect 626 -44 658 110
rect 978 104 990 110
rect 1030 104 1042 144
rect 978 94 1042 104
<< via1 >>
rect 786 646 826 654
rect 786 614 790 646
rect 790 614 822 646
rect 822 614 826 646
rect 990 646 1030 654
rect 990 614 994 646
rect 994 614 1026 646
rect 1026 614 1030 646
rect 990 142 1030 144
rect 990 110 994 142
rect 994 110 1026 142
rect 1026 110 1030 142
rect 990 104 1030 110
<< metal2 >>
rect 786 654 826 663
rect 786 605 826 614
rect 990 654 1030 663
rect 990 144 1030 614
rect 990 95 1030 104
<< properties >>
string hapra_columns cona 4.030 conb 5.050 g1 0.405 g10 4.795 g11 5.305 g2 0.915 g3 1.425 g4 1.935 g5 2.445 g6 2.955 g7 3.465 g8 3.775 g9 4.285 n1a 0.660 n1b 1.680 n1c 2.700 n1d 4.540 n1e 5.560 n2 3.620 vss1 0.150 vss2 1.170 vss3 2.190 vss4 3.210
string hapra_pads g1 A r3 0.490 g10 CI r2 4.865 g11 CI r2 5.375 g2 B r1 0.935 g3 A r3 1.425 g4 B r1 1.935 g5 A r3 2.445 g6 B r1 2.955 g7 A r3 3.380 g8 B r1 3.860 g9 CI r2 4.355
string hapra_width 5.710
<< end >>
