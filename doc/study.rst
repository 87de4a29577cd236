.. written by study/run.tcl (study/report.tcl); rerun make study to change it

Study of the 16-bit adders
==========================

The figures below come from ``make study`` at commit 03e4054 on 2026-12-21. It simulated 2429 runs in 366.3 core-minutes (3707 s on 6 workers) and read 2457 runs from the waves that an earlier run had left from the same decks.
Each block was simulated on the same vectors, from each pair of ``model/reference.py pairs N 1`` to the next, and each difference is paired over the vectors that both blocks have.
A difference under two standard errors is marked not resolved.

Corner tt (mos_tt, 1.20 V, 25 C)
--------------------------------

The window is 3.1 ns, the longest ripple of any block with a full carry chain plus 0.4 ns, and the step 10 ps.

=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
block          vectors  no crossing  mean delay (ps)  median delay (ps)  mean energy (fJ)  median energy (fJ)  input energy (fJ)  settled energy (fJ)  ripple, ci rising (ps)  ripple, ci falling (ps)  mean absolute error  energy x delay^2 (fJ ns^2)  sites
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
rca16_exact    200      0            605.3            557.3              462.2             454.6               143.9              468.5                2343                    2689                     0.0000               169                         272
rca16_exact_2  200      0            532.6            503.1              746.9             722.3               216.4              758.3                1483                    1673                     0.0000               212                         432
rca16_kit      200      0            510.1            479.7              485.1             481.2               97.7               491.4                1797                    1908                     0.0000               126                         448
rca16_ama2_k4  200      0            593.1            555.1              417.4             405.6               123.4              423.4                2231                    2580                     3.5989               147                         248
rca16_ama2_k8  200      0            543.0            506.6              365.0             362.7               105.3              371.5                2127                    2477                     58.4451              108                         224
rca16_ama4_k4  200      0            569.8            534.5              411.1             396.3               121.7              417.1                none                    none                     4.1081               133                         248
rca16_ama4_k8  200      0            475.3            428.2              344.5             342.3               96.0               350.9                none                    none                     66.9635              78                          224
rca16_ama1_k4  200      0            581.5            539.8              429.4             428.3               129.1              435.9                2321                    2668                     2.1899               145                         256
rca16_ama1_k8  200      0            539.8            500.7              390.8             386.7               115.9              397.0                2321                    2664                     34.7535              114                         240
rca16_ama3_k4  200      0            579.9            533.9              412.2             410.1               123.6              418.3                2242                    2594                     4.3909               139                         244
rca16_ama3_k8  200      0            521.8            479.8              346.4             347.2               98.3               352.4                2115                    2474                     70.2149              94                          216
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====

Paired differences, first block less second:

=============  =============  =====  ==========================  ==========================  ========================  =========================
block          against        pairs  mean delay (ps)             median delay (ps)           mean energy (fJ)          median energy (fJ)
=============  =============  =====  ==========================  ==========================  ========================  =========================
rca16_exact_2  rca16_exact    200    -72.7 ± 8.4, resolved       -54.2 ± 16.5, resolved      +284.7 ± 7.5, resolved    +267.7 ± 13.9, resolved
rca16_kit      rca16_exact    200    -95.2 ± 9.6, resolved       -77.6 ± 17.3, resolved      +22.9 ± 4.9, resolved     +26.6 ± 9.4, resolved
rca16_ama2_k4  rca16_exact    200    -12.2 ± 3.0, resolved       -2.1 ± 7.9, not resolved    -44.8 ± 1.2, resolved     -49.0 ± 6.1, resolved
rca16_ama2_k8  rca16_exact    200    -62.3 ± 6.2, resolved       -50.6 ± 15.3, resolved      -97.2 ± 2.0, resolved     -91.9 ± 7.2, resolved
rca16_ama4_k4  rca16_exact    200    -35.5 ± 10.2, resolved      -22.7 ± 17.4, not resolved  -51.1 ± 4.6, resolved     -58.3 ± 10.7, resolved
rca16_ama4_k8  rca16_exact    200    -130.0 ± 13.6, resolved     -129.0 ± 20.5, resolved     -117.7 ± 6.0, resolved    -112.3 ± 11.7, resolved
rca16_ama1_k4  rca16_exact    200    -23.8 ± 7.9, resolved       -17.4 ± 14.4, not resolved  -32.8 ± 3.5, resolved     -26.3 ± 8.9, resolved
rca16_ama1_k8  rca16_exact    200    -65.5 ± 11.9, resolved      -56.6 ± 18.5, resolved      -71.4 ± 5.1, resolved     -67.9 ± 10.7, resolved
rca16_ama3_k4  rca16_exact    200    -25.4 ± 8.9, resolved       -23.3 ± 15.0, not resolved  -50.0 ± 3.7, resolved     -44.5 ± 9.5, resolved
rca16_ama3_k8  rca16_exact    200    -83.6 ± 12.0, resolved      -77.5 ± 19.4, resolved      -115.8 ± 5.1, resolved    -107.4 ± 11.5, resolved
rca16_exact_2  rca16_kit      200    +22.5 ± 8.6, resolved       +23.4 ± 8.2, resolved       +261.8 ± 10.0, resolved   +241.1 ± 17.3, resolved
rca16_ama2_k4  rca16_kit      200    +83.0 ± 10.0, resolved      +75.5 ± 16.6, resolved      -67.8 ± 4.8, resolved     -75.6 ± 9.7, resolved
rca16_ama2_k8  rca16_kit      200    +32.9 ± 10.7, resolved      +27.0 ± 13.2, resolved      -120.2 ± 4.6, resolved    -118.5 ± 7.0, resolved
rca16_ama4_k4  rca16_kit      200    +59.7 ± 12.7, resolved      +54.9 ± 15.4, resolved      -74.1 ± 5.8, resolved     -84.9 ± 10.0, resolved
rca16_ama4_k8  rca16_kit      200    -34.8 ± 13.8, resolved      -51.4 ± 15.4, resolved      -140.7 ± 5.9, resolved    -138.9 ± 8.8, resolved
rca16_ama1_k4  rca16_kit      200    +71.4 ± 12.0, resolved      +60.2 ± 15.3, resolved      -55.7 ± 5.6, resolved     -52.9 ± 8.5, resolved
rca16_ama1_k8  rca16_kit      200    +29.7 ± 13.2, resolved      +21.0 ± 13.0, not resolved  -94.4 ± 5.5, resolved     -94.5 ± 8.6, resolved
rca16_ama3_k4  rca16_kit      200    +69.8 ± 12.6, resolved      +54.3 ± 15.1, resolved      -73.0 ± 5.8, resolved     -71.1 ± 9.4, resolved
rca16_ama3_k8  rca16_kit      200    +11.6 ± 13.3, not resolved  +0.1 ± 14.3, not resolved   -138.7 ± 5.6, resolved    -134.0 ± 10.3, resolved
rca16_ama2_k4  rca16_ama4_k4  200    +23.3 ± 9.3, resolved       +20.6 ± 16.8, not resolved  +6.3 ± 4.2, not resolved  +9.3 ± 10.7, not resolved
rca16_ama2_k4  rca16_ama3_k4  200    +13.2 ± 7.9, not resolved   +21.2 ± 14.3, not resolved  +5.2 ± 3.3, not resolved  -4.5 ± 9.0, not resolved
rca16_ama2_k8  rca16_ama4_k8  200    +67.7 ± 11.8, resolved      +78.4 ± 15.7, resolved      +20.5 ± 5.1, resolved     +20.5 ± 9.0, resolved
rca16_ama2_k8  rca16_ama3_k8  200    +21.2 ± 9.8, resolved       +26.8 ± 13.8, not resolved  +18.6 ± 4.3, resolved     +15.5 ± 9.2, not resolved
rca16_ama1_k4  rca16_ama2_k4  200    -11.6 ± 7.1, not resolved   -15.3 ± 13.6, not resolved  +12.0 ± 3.2, resolved     +22.7 ± 9.3, resolved
rca16_ama1_k4  rca16_ama4_k4  200    +11.7 ± 8.2, not resolved   +5.3 ± 12.7, not resolved   +18.3 ± 3.8, resolved     +32.0 ± 8.9, resolved
rca16_ama1_k4  rca16_ama3_k4  200    +1.7 ± 3.3, not resolved    +5.9 ± 7.5, not resolved    +17.3 ± 1.1, resolved     +18.2 ± 4.3, resolved
rca16_ama1_k8  rca16_ama2_k8  200    -3.2 ± 10.0, not resolved   -5.9 ± 12.7, not resolved   +25.8 ± 4.5, resolved     +24.0 ± 8.2, resolved
rca16_ama1_k8  rca16_ama4_k8  200    +64.4 ± 11.8, resolved      +72.5 ± 15.9, resolved      +46.3 ± 4.8, resolved     +44.4 ± 7.2, resolved
rca16_ama1_k8  rca16_ama3_k8  200    +18.0 ± 2.4, resolved       +20.9 ± 8.2, resolved       +44.4 ± 1.3, resolved     +39.5 ± 5.0, resolved
rca16_ama3_k4  rca16_ama4_k4  200    +10.1 ± 7.5, not resolved   -0.6 ± 12.1, not resolved   +1.1 ± 3.8, not resolved  +13.8 ± 9.0, not resolved
rca16_ama3_k8  rca16_ama4_k8  200    +46.4 ± 11.6, resolved      +51.6 ± 15.6, resolved      +1.9 ± 4.7, not resolved  +4.9 ± 8.7, not resolved
=============  =============  =====  ==========================  ==========================  ========================  =========================

The first 5 vectors of rca16_exact, rerun at a fifth of the step, gave the same delays within 0.62 ps.

Corner ss (mos_ss, 1.08 V, 125 C)
---------------------------------

The window is 4.7 ns, the longest ripple of any block with a full carry chain plus 0.4 ns, and the step 10 ps.

=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
block          vectors  no crossing  mean delay (ps)  median delay (ps)  mean energy (fJ)  median energy (fJ)  input energy (fJ)  settled energy (fJ)  ripple, ci rising (ps)  ripple, ci falling (ps)  mean absolute error  energy x delay^2 (fJ ns^2)  sites
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
rca16_exact    200      0            958.8            882.2              367.6             362.5               112.9              373.0                3750                    4272                     0.0000               338                         272
rca16_exact_2  100      0            854.7            804.5              594.3             575.9               170.8              603.5                2361                    2650                     0.0000               434                         432
rca16_kit      200      0            807.5            760.3              387.4             383.8               76.6               393.1                2883                    3046                     0.0000               253                         448
rca16_ama2_k4  100      0            952.5            904.8              337.9             324.0               97.2               343.1                3577                    4099                     3.5989               306                         248
rca16_ama2_k8  100      0            869.2            784.7              294.8             290.7               83.1               300.1                3419                    3936                     58.4451              223                         224
rca16_ama4_k4  100      0            914.5            865.0              332.7             321.2               96.0               338.1                none                    none                     4.1081               278                         248
rca16_ama4_k8  100      0            775.7            675.8              280.3             275.9               75.6               285.6                none                    none                     66.9635              169                         224
rca16_ama1_k4  100      0            930.3            866.8              347.6             346.0               101.8              353.3                3718                    4242                     2.1899               301                         256
rca16_ama1_k8  100      0            878.5            802.6              317.1             310.1               91.8               322.6                3719                    4238                     34.7535              245                         240
rca16_ama3_k4  100      0            927.6            853.3              334.7             331.3               97.5               340.2                3594                    4121                     4.3909               288                         244
rca16_ama3_k8  100      0            848.2            772.9              282.4             282.8               77.7               287.3                3398                    3931                     70.2149              203                         216
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====

Paired differences, first block less second:

=============  =============  =====  ==========================  ==========================  ========================  ==========================
block          against        pairs  mean delay (ps)             median delay (ps)           mean energy (fJ)          median energy (fJ)
=============  =============  =====  ==========================  ==========================  ========================  ==========================
rca16_exact_2  rca16_exact    100    -118.0 ± 19.1, resolved     -90.7 ± 41.4, resolved      +221.9 ± 7.9, resolved    +220.5 ± 12.5, resolved
rca16_kit      rca16_exact    200    -151.4 ± 15.2, resolved     -121.9 ± 27.0, resolved     +19.8 ± 3.8, resolved     +21.3 ± 7.5, resolved
rca16_ama2_k4  rca16_exact    100    -20.3 ± 7.0, resolved       +9.6 ± 20.3, not resolved   -34.6 ± 1.2, resolved     -31.4 ± 5.8, resolved
rca16_ama2_k8  rca16_exact    100    -103.6 ± 14.7, resolved     -110.5 ± 38.8, resolved     -77.6 ± 2.4, resolved     -64.8 ± 11.3, resolved
rca16_ama4_k4  rca16_exact    100    -58.3 ± 24.8, resolved      -30.2 ± 47.3, not resolved  -39.8 ± 5.6, resolved     -34.2 ± 16.5, resolved
rca16_ama4_k8  rca16_exact    100    -197.1 ± 29.8, resolved     -219.4 ± 49.6, resolved     -92.2 ± 6.8, resolved     -79.5 ± 17.9, resolved
rca16_ama1_k4  rca16_exact    100    -42.5 ± 14.0, resolved      -28.4 ± 37.2, not resolved  -24.8 ± 3.6, resolved     -9.4 ± 14.1, not resolved
rca16_ama1_k8  rca16_exact    100    -94.2 ± 27.7, resolved      -92.6 ± 49.1, not resolved  -55.3 ± 5.9, resolved     -45.4 ± 17.7, resolved
rca16_ama3_k4  rca16_exact    100    -45.2 ± 19.4, resolved      -41.9 ± 37.7, not resolved  -37.7 ± 4.3, resolved     -24.1 ± 14.7, not resolved
rca16_ama3_k8  rca16_exact    100    -124.5 ± 28.5, resolved     -122.3 ± 50.4, resolved     -90.0 ± 6.0, resolved     -72.6 ± 17.9, resolved
rca16_exact_2  rca16_kit      100    +29.0 ± 21.5, not resolved  +40.4 ± 25.1, not resolved  +201.4 ± 11.6, resolved   +187.2 ± 20.2, resolved
rca16_ama2_k4  rca16_kit      100    +126.7 ± 25.3, resolved     +140.7 ± 41.8, resolved     -55.1 ± 5.5, resolved     -64.7 ± 14.0, resolved
rca16_ama2_k8  rca16_kit      100    +43.5 ± 26.7, not resolved  +20.6 ± 32.2, not resolved  -98.1 ± 5.2, resolved     -98.1 ± 8.8, resolved
rca16_ama4_k4  rca16_kit      100    +88.7 ± 30.9, resolved      +100.9 ± 43.8, resolved     -60.3 ± 6.7, resolved     -67.5 ± 11.4, resolved
rca16_ama4_k8  rca16_kit      100    -50.0 ± 31.9, not resolved  -88.3 ± 36.9, resolved      -112.7 ± 6.9, resolved    -112.8 ± 11.5, resolved
rca16_ama1_k4  rca16_kit      100    +104.5 ± 27.6, resolved     +102.7 ± 46.2, resolved     -45.3 ± 6.2, resolved     -42.7 ± 11.1, resolved
rca16_ama1_k8  rca16_kit      100    +52.8 ± 32.7, not resolved  +38.5 ± 44.4, not resolved  -75.8 ± 6.2, resolved     -78.6 ± 9.6, resolved
rca16_ama3_k4  rca16_kit      100    +101.9 ± 30.3, resolved     +89.2 ± 39.9, resolved      -58.2 ± 6.3, resolved     -57.4 ± 10.9, resolved
rca16_ama3_k8  rca16_kit      100    +22.5 ± 33.1, not resolved  +8.8 ± 41.5, not resolved   -110.5 ± 6.3, resolved    -105.9 ± 11.1, resolved
rca16_ama2_k4  rca16_ama4_k4  100    +38.0 ± 23.2, not resolved  +39.8 ± 45.0, not resolved  +5.2 ± 5.3, not resolved  +2.8 ± 15.9, not resolved
rca16_ama2_k4  rca16_ama3_k4  100    +24.9 ± 17.9, not resolved  +51.5 ± 35.7, not resolved  +3.1 ± 4.0, not resolved  -7.3 ± 13.6, not resolved
rca16_ama2_k8  rca16_ama4_k8  100    +93.5 ± 26.1, resolved      +108.9 ± 34.5, resolved     +14.6 ± 5.7, resolved     +14.8 ± 12.7, not resolved
rca16_ama2_k8  rca16_ama3_k8  100    +21.0 ± 24.0, not resolved  +11.8 ± 39.8, not resolved  +12.4 ± 5.0, resolved     +7.8 ± 12.2, not resolved
rca16_ama1_k4  rca16_ama2_k4  100    -22.2 ± 11.0, resolved      -38.0 ± 33.3, not resolved  +9.8 ± 3.2, resolved      +22.0 ± 12.9, not resolved
rca16_ama1_k4  rca16_ama4_k4  100    +15.8 ± 19.6, not resolved  +1.8 ± 39.0, not resolved   +15.0 ± 4.7, resolved     +24.8 ± 11.3, resolved
rca16_ama1_k4  rca16_ama3_k4  100    +2.7 ± 12.9, not resolved   +13.5 ± 24.3, not resolved  +12.9 ± 1.8, resolved     +14.7 ± 5.1, resolved
rca16_ama1_k8  rca16_ama2_k8  100    +9.3 ± 24.4, not resolved   +17.9 ± 40.7, not resolved  +22.3 ± 5.1, resolved     +19.4 ± 11.7, not resolved
rca16_ama1_k8  rca16_ama4_k8  100    +102.9 ± 28.7, resolved     +126.8 ± 46.3, resolved     +36.9 ± 5.7, resolved     +34.2 ± 9.2, resolved
rca16_ama1_k8  rca16_ama3_k8  100    +30.3 ± 6.4, resolved       +29.7 ± 17.1, not resolved  +34.7 ± 1.5, resolved     +27.3 ± 4.9, resolved
rca16_ama3_k4  rca16_ama4_k4  100    +13.1 ± 15.2, not resolved  -11.7 ± 34.1, not resolved  +2.0 ± 4.4, not resolved  +10.1 ± 11.4, not resolved
rca16_ama3_k8  rca16_ama4_k8  100    +72.5 ± 28.4, resolved      +97.1 ± 43.3, resolved      +2.1 ± 5.5, not resolved  +6.9 ± 10.3, not resolved
=============  =============  =====  ==========================  ==========================  ========================  ==========================

The first 5 vectors of rca16_exact, rerun at a fifth of the step, gave the same delays within 0.24 ps.

Corner ff (mos_ff, 1.32 V, -40 C)
---------------------------------

The window is 2.2 ns, the longest ripple of any block with a full carry chain plus 0.4 ns, and the step 10 ps.

=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
block          vectors  no crossing  mean delay (ps)  median delay (ps)  mean energy (fJ)  median energy (fJ)  input energy (fJ)  settled energy (fJ)  ripple, ci rising (ps)  ripple, ci falling (ps)  mean absolute error  energy x delay^2 (fJ ns^2)  sites
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
rca16_exact    200      0            394.0            370.4              575.5             562.9               180.2              583.3                1565                    1732                     0.0000               89                          272
rca16_exact_2  100      0            353.9            334.6              936.8             907.4               273.1              950.6                995                     1088                     0.0000               117                         432
rca16_kit      200      0            337.6            318.8              603.5             595.7               122.2              610.8                1201                    1229                     0.0000               69                          448
rca16_ama2_k4  100      0            390.2            365.3              526.6             511.1               155.3              534.8                1492                    1659                     3.5989               80                          248
rca16_ama2_k8  100      0            357.7            324.7              458.8             456.5               132.7              467.2                1423                    1589                     58.4451              59                          224
rca16_ama4_k4  100      0            370.2            340.3              515.9             508.2               153.1              524.4                none                    none                     4.1081               71                          248
rca16_ama4_k8  100      0            319.0            284.3              436.4             428.0               120.9              444.6                none                    none                     66.9635              44                          224
rca16_ama1_k4  100      0            379.5            354.2              541.4             540.4               162.5              550.3                1549                    1718                     2.1899               78                          256
rca16_ama1_k8  100      0            359.2            329.3              495.1             483.0               146.4              503.2                1546                    1714                     34.7535              64                          240
rca16_ama3_k4  100      0            379.7            355.0              520.7             522.6               155.2              529.0                1499                    1668                     4.3909               75                          244
rca16_ama3_k8  100      0            345.6            312.6              439.0             434.5               123.6              446.9                1416                    1588                     70.2149              52                          216
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====

Paired differences, first block less second:

=============  =============  =====  ==========================  ==========================  =========================  ==========================
block          against        pairs  mean delay (ps)             median delay (ps)           mean energy (fJ)           median energy (fJ)
=============  =============  =====  ==========================  ==========================  =========================  ==========================
rca16_exact_2  rca16_exact    100    -45.5 ± 8.1, resolved       -36.3 ± 17.4, resolved      +354.9 ± 13.0, resolved    +349.1 ± 19.1, resolved
rca16_kit      rca16_exact    200    -56.4 ± 6.1, resolved       -51.6 ± 9.4, resolved       +28.0 ± 5.7, resolved      +32.8 ± 11.3, resolved
rca16_ama2_k4  rca16_exact    100    -9.2 ± 2.5, resolved        -5.5 ± 7.4, not resolved    -55.3 ± 1.8, resolved      -47.1 ± 9.8, resolved
rca16_ama2_k8  rca16_exact    100    -41.7 ± 5.8, resolved       -46.2 ± 15.7, resolved      -123.1 ± 3.6, resolved     -101.8 ± 18.2, resolved
rca16_ama4_k4  rca16_exact    100    -29.2 ± 8.1, resolved       -30.5 ± 17.9, not resolved  -66.0 ± 7.4, resolved      -50.0 ± 26.1, not resolved
rca16_ama4_k8  rca16_exact    100    -80.4 ± 12.1, resolved      -86.6 ± 19.7, resolved      -145.5 ± 10.3, resolved    -130.2 ± 28.4, resolved
rca16_ama1_k4  rca16_exact    100    -19.9 ± 5.3, resolved       -16.7 ± 15.3, not resolved  -40.5 ± 5.3, resolved      -17.9 ± 22.5, not resolved
rca16_ama1_k8  rca16_exact    100    -40.2 ± 11.6, resolved      -41.5 ± 20.3, resolved      -86.8 ± 9.1, resolved      -75.3 ± 28.2, resolved
rca16_ama3_k4  rca16_exact    100    -19.6 ± 6.0, resolved       -15.8 ± 15.1, not resolved  -61.3 ± 6.0, resolved      -35.7 ± 24.0, not resolved
rca16_ama3_k8  rca16_exact    100    -53.8 ± 11.8, resolved      -58.2 ± 20.0, resolved      -142.9 ± 9.3, resolved     -123.8 ± 28.5, resolved
rca16_exact_2  rca16_kit      100    +9.4 ± 8.7, not resolved    +14.0 ± 10.0, not resolved  +325.3 ± 18.2, resolved    +304.6 ± 30.7, resolved
rca16_ama2_k4  rca16_kit      100    +45.7 ± 10.0, resolved      +44.8 ± 15.4, resolved      -84.9 ± 7.9, resolved      -91.6 ± 22.0, resolved
rca16_ama2_k8  rca16_kit      100    +13.2 ± 10.7, not resolved  +4.2 ± 13.0, not resolved   -152.7 ± 7.6, resolved     -146.2 ± 13.7, resolved
rca16_ama4_k4  rca16_kit      100    +25.7 ± 10.8, resolved      +19.8 ± 17.8, not resolved  -95.6 ± 9.2, resolved      -94.5 ± 17.3, resolved
rca16_ama4_k8  rca16_kit      100    -25.5 ± 12.8, not resolved  -36.3 ± 12.7, resolved      -175.1 ± 10.5, resolved    -174.7 ± 17.9, resolved
rca16_ama1_k4  rca16_kit      100    +35.1 ± 10.7, resolved      +33.6 ± 16.4, resolved      -70.1 ± 8.9, resolved      -62.4 ± 16.7, resolved
rca16_ama1_k8  rca16_kit      100    +14.7 ± 13.3, not resolved  +8.8 ± 17.7, not resolved   -116.4 ± 9.6, resolved     -119.8 ± 14.9, resolved
rca16_ama3_k4  rca16_kit      100    +35.3 ± 11.0, resolved      +34.5 ± 16.3, resolved      -90.8 ± 9.1, resolved      -80.2 ± 16.8, resolved
rca16_ama3_k8  rca16_kit      100    +1.1 ± 13.3, not resolved   -7.9 ± 13.9, not resolved   -172.5 ± 9.7, resolved     -168.2 ± 16.6, resolved
rca16_ama2_k4  rca16_ama4_k4  100    +20.0 ± 7.3, resolved       +25.0 ± 17.1, not resolved  +10.7 ± 7.0, not resolved  +2.9 ± 24.8, not resolved
rca16_ama2_k4  rca16_ama3_k4  100    +10.4 ± 5.2, resolved       +10.3 ± 13.8, not resolved  +5.9 ± 5.4, not resolved   -11.4 ± 21.7, not resolved
rca16_ama2_k8  rca16_ama4_k8  100    +38.7 ± 10.6, resolved      +40.4 ± 13.3, resolved      +22.4 ± 8.8, resolved      +28.5 ± 19.6, not resolved
rca16_ama2_k8  rca16_ama3_k8  100    +12.1 ± 10.0, not resolved  +12.1 ± 14.2, not resolved  +19.8 ± 7.9, resolved      +22.0 ± 18.6, not resolved
rca16_ama1_k4  rca16_ama2_k4  100    -10.6 ± 4.5, resolved       -11.2 ± 14.2, not resolved  +14.8 ± 4.8, resolved      +29.2 ± 20.0, not resolved
rca16_ama1_k4  rca16_ama4_k4  100    +9.3 ± 5.9, not resolved    +13.8 ± 14.5, not resolved  +25.5 ± 6.4, resolved      +32.1 ± 17.4, not resolved
rca16_ama1_k4  rca16_ama3_k4  100    -0.2 ± 2.6, not resolved    -0.9 ± 9.7, not resolved    +20.7 ± 2.0, resolved      +17.8 ± 8.1, resolved
rca16_ama1_k8  rca16_ama2_k8  100    +1.5 ± 10.2, not resolved   +4.6 ± 16.3, not resolved   +36.3 ± 8.1, resolved      +26.5 ± 17.9, not resolved
rca16_ama1_k8  rca16_ama4_k8  100    +40.2 ± 11.5, resolved      +45.1 ± 17.4, resolved      +58.7 ± 8.7, resolved      +54.9 ± 14.6, resolved
rca16_ama1_k8  rca16_ama3_k8  100    +13.6 ± 2.8, resolved       +16.7 ± 9.7, not resolved   +56.1 ± 2.5, resolved      +48.5 ± 6.9, resolved
rca16_ama3_k4  rca16_ama4_k4  100    +9.5 ± 5.8, not resolved    +14.7 ± 14.3, not resolved  +4.7 ± 6.5, not resolved   +14.3 ± 17.2, not resolved
rca16_ama3_k8  rca16_ama4_k8  100    +26.6 ± 11.4, resolved      +28.4 ± 14.0, resolved      +2.6 ± 8.4, not resolved   +6.5 ± 15.3, not resolved
=============  =============  =====  ==========================  ==========================  =========================  ==========================

At a fifth of the step these vectors of rca16_exact differ by more than 1 ps:

- rca16_exact v001: 630.9 ps at the step and 629.8 ps at a fifth of it

Mean absolute error
-------------------

The error of each approximate block over the 10,000 seeded pairs is held within four standard errors of its exact figure, counted over every case of its approximate low-order bits by ``model/reference.py mae``.

=============  ============  ==============  =======  ========
block          10,000 pairs  standard error  exact    distance
=============  ============  ==============  =======  ========
rca16_ama2_k4  3.5989        0.0388          3.6172   0.0183
rca16_ama2_k8  58.4451       0.6079          59.6939  1.2488
rca16_ama4_k4  4.1081        0.0371          4.0898   0.0183
rca16_ama4_k8  66.9635       0.5884          66.3107  0.6528
rca16_ama1_k4  2.1899        0.0312          2.1836   0.0063
rca16_ama1_k8  34.7535       0.4983          34.4382  0.3153
rca16_ama3_k4  4.3909        0.0387          4.4102   0.0193
rca16_ama3_k8  70.2149       0.6066          71.3380  1.1231
=============  ============  ==============  =======  ========

Second sources
--------------

These runs of rca16_exact at tt are compared with a second source.

=======================================================================================================  ===================  ==========================  =====================
comparison                                                                                               study                second source               limit
=======================================================================================================  ===================  ==========================  =====================
delay of 0x0000 + 0xFFFF, ci rising, against OpenSTA                                                     2373.2 ps            2211.7 ps                   within 15%
the same, ci falling                                                                                     2666.9 ps            2566.2 ps                   within 15%
fall less rise                                                                                           293.7 ps             354.5 ps                    same sign, within 30%
energy of 0x0000 + 0xFFFF, ci rising, against the Liberty's internal energy and C V^2 of the carry nets  435.3 fJ             436.4 fJ (208.2 + 228.2)    within 30%
input energy of the same vector, against C V^2 of carry[0]                                               15.58 fJ             15.48 fJ                    within 30%
settled energy added by 10 fF on carry[8], which rises                                                   14.29 fJ             14.40 fJ                    within 10%
settled energy added by 10 fF on sum[8], which falls                                                     0.16 fJ              14.40 fJ                    under a tenth
delay of 0x8000 + 0 to 0x7FFF + 1, whose s[15] falls and returns                                         2278.5 ps to sum_15  2373.2 ps, the full ripple  a delay
=======================================================================================================  ===================  ==========================  =====================
