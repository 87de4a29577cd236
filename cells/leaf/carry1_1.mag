magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797769539
<< nmos >>
rect 170 96 196 236
rect 272 96 298 236
rect 374 96 400 236
<< pmos >>
rect 68 460 94 660
rect 170 460 196 660
rect 272 460 298 660
rect 374 460 400 660
<< ndiff >>
rect 0 142 60 236
rect 0 110 14 142
rect 46 110 60 142
rect 0 96 60 110
rect 102 222 170 236
rect 102 190 116 222
rect 148 190 170 222
rect 102 96 170 190
rect 196 142 272 236
rect 196 110 218 142
rect 250 110 272 142
rect 196 96 272 110
rect 298 142 374 236
rect 298 110 320 142
rect 352 110 374 142
rect 298 96 374 110
rect 400 222 468 236
rect 400 190 422 222
rect 454 190 468 222
rect 400 96 468 190
<< pdiff >>
rect 0 646 68 660
rect 0 614 14 646
rect 46 614 68 646
rect 0 460 68 614
rect 94 460 170 660
rect 196 506 272 660
rect 196 474 218 506
rect 250 474 272 506
rect 196 460 272 474
rect 298 460 374 660
rect 400 646 468 660
rect 400 614 422 646
rect 454 614 468 646
rect 400 460 468 614
<< ndiffc >>
rect 14 110 46 142
rect 116 190 148 222
rect 218 110 250 142
rect 320 110 352 142
rect 422 190 454 222
<< pdiffc >>
rect 14 614 46 646
rect 218 474 250 506
rect 422 614 454 646
<< poly >>
rect 68 660 94 696
rect 170 660 196 696
rect 272 660 298 696
rect 374 660 400 696
rect 68 310 94 460
rect 170 378 196 460
rect 170 364 233 378
rect 170 332 187 364
rect 219 332 233 364
rect 170 318 233 332
rect 51 296 111 310
rect 51 264 65 296
rect 97 264 111 296
rect 51 250 111 264
rect 170 236 196 318
rect 272 310 298 460
rect 374 446 400 460
rect 357 432 417 446
rect 357 400 371 432
rect 403 400 417 432
rect 357 386 417 400
rect 269 296 329 310
rect 269 264 283 296
rect 315 264 329 296
rect 269 250 329 264
rect 272 236 298 250
rect 374 236 400 386
rect 170 60 196 96
rect 272 60 298 96
rect 374 60 400 96
<< polycont >>
rect 187 332 219 364
rect 65 264 97 296
rect 371 400 403 432
rect 283 264 315 296
<< metal1 >>
rect 14 646 46 800
rect 14 604 46 614
rect 422 646 454 800
rect 422 604 454 614
rect 202 517 266 526
rect 202 477 214 517
rect 254 477 266 517
rect 202 474 218 477
rect 250 474 266 477
rect 202 468 266 474
rect 361 400 371 432
rect 403 400 413 432
rect 177 332 187 364
rect 219 332 229 364
rect 55 264 65 296
rect 97 264 107 296
rect 273 264 283 296
rect 315 264 325 296
rect 106 190 116 222
rect 148 190 422 222
rect 454 190 464 222
rect 202 144 266 154
rect 4 110 14 142
rect 46 110 56 142
rect 14 -44 46 110
rect 202 104 214 144
rect 254 104 266 144
rect 310 110 320 142
rect 352 110 362 142
rect 202 94 266 104
rect 320 -44 352 110
<< via1 >>
rect 214 506 254 517
rect 214 477 218 506
rect 218 477 250 506
rect 250 477 254 506
rect 214 142 254 144
rect 214 110 218 142
rect 218 110 250 142
rect 250 110 254 142
rect 214 104 254 110
<< metal2 >>
rect 214 517 254 526
rect 214 144 254 477
rect 214 95 254 104
<< properties >>
string hapra_columns con 1.170 g1 0.405 g2 0.915 g3 1.425 g4 1.935 n1a 0.660 n1b 2.190 vss1 0.150 vss2 1.680
string hapra_pads g1 B r1 0.405 g2 CI r2 1.015 g3 B r1 1.495 g4 A r3 1.935
string hapra_width 2.340
<< end >>
