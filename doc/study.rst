.. written by study/run.tcl (study/report.tcl); rerun make study to change it

Study of the 16-bit adders
==========================

The figures below come from ``make study`` at commit fedfb84 on 2026-12-20. It simulated 4456 runs in 470.7 core-minutes (3565 s on 8 workers) and read 24 runs from the waves that an earlier run had left from the same decks.
Each block was simulated on the same vectors, from each pair of ``model/reference.py pairs N 1`` to the next, and each difference is paired over the vectors that both blocks have.
A difference under two standard errors is marked not resolved.

Corner tt (mos_tt, 1.20 V, 25 C)
--------------------------------

The window is 3.1 ns, the longest ripple of any block with a full carry chain plus 0.4 ns, and the step 10 ps.

=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
block          vectors  no crossing  mean delay (ps)  median delay (ps)  mean energy (fJ)  median energy (fJ)  input energy (fJ)  settled energy (fJ)  ripple, ci rising (ps)  ripple, ci falling (ps)  mean absolute error  energy x delay^2 (fJ ns^2)  sites
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
rca16_exact    200      0            605.3            557.3              462.2             454.6               143.9              468.5                2343                    2689                     0.0000               169                         272
rca16_kit      200      0            510.1            479.7              485.1             481.2               97.7               491.4                1797                    1908                     0.0000               126                         448
rca16_ama2_k4  200      0            594.1            557.3              418.5             406.5               123.3              424.5                2227                    2576                     3.5989               148                         248
rca16_ama2_k8  200      0            541.6            502.9              364.4             360.9               105.7              370.8                2126                    2475                     58.4451              107                         224
rca16_ama4_k4  200      0            568.7            529.9              410.9             397.3               121.5              416.9                none                    none                     4.1081               133                         248
rca16_ama4_k8  200      0            474.7            428.3              344.1             341.6               96.2               350.5                none                    none                     66.9635              78                          224
rca16_ama1_k4  200      0            581.9            538.3              430.4             427.8               130.0              436.8                2312                    2660                     2.1899               146                         256
rca16_ama1_k8  200      0            539.8            500.7              390.8             386.7               115.9              397.0                2321                    2664                     34.7535              114                         240
rca16_ama3_k4  200      0            579.9            533.9              412.2             410.1               123.6              418.3                2242                    2594                     4.3909               139                         244
rca16_ama3_k8  200      0            521.8            479.8              346.4             347.2               98.3               352.4                2115                    2474                     70.2149              94                          216
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====

Paired differences, first block less second:

=============  =============  =====  ==========================  ==========================  ========================  =========================
block          against        pairs  mean delay (ps)             median delay (ps)           mean energy (fJ)          median energy (fJ)
=============  =============  =====  ==========================  ==========================  ========================  =========================
rca16_kit      rca16_exact    200    -95.2 ± 9.6, resolved       -77.6 ± 17.3, resolved      +22.9 ± 4.9, resolved     +26.6 ± 9.4, resolved
rca16_ama2_k4  rca16_exact    200    -11.2 ± 3.0, resolved       +0.0 ± 8.1, not resolved    -43.7 ± 1.3, resolved     -48.1 ± 6.0, resolved
rca16_ama2_k8  rca16_exact    200    -63.7 ± 6.4, resolved       -54.3 ± 15.3, resolved      -97.8 ± 2.0, resolved     -93.7 ± 7.1, resolved
rca16_ama4_k4  rca16_exact    200    -36.7 ± 10.2, resolved      -27.4 ± 17.0, not resolved  -51.3 ± 4.6, resolved     -57.3 ± 10.7, resolved
rca16_ama4_k8  rca16_exact    200    -130.6 ± 13.6, resolved     -129.0 ± 20.5, resolved     -118.1 ± 6.0, resolved    -113.0 ± 11.6, resolved
rca16_ama1_k4  rca16_exact    200    -23.4 ± 8.3, resolved       -18.9 ± 14.2, not resolved  -31.8 ± 3.7, resolved     -26.8 ± 8.8, resolved
rca16_ama1_k8  rca16_exact    200    -65.5 ± 11.9, resolved      -56.6 ± 18.5, resolved      -71.4 ± 5.1, resolved     -67.9 ± 10.7, resolved
rca16_ama3_k4  rca16_exact    200    -25.4 ± 8.9, resolved       -23.3 ± 15.0, not resolved  -50.0 ± 3.7, resolved     -44.5 ± 9.5, resolved
rca16_ama3_k8  rca16_exact    200    -83.6 ± 12.0, resolved      -77.5 ± 19.4, resolved      -115.8 ± 5.1, resolved    -107.4 ± 11.5, resolved
rca16_ama2_k4  rca16_kit      200    +84.0 ± 9.9, resolved       +77.6 ± 15.4, resolved      -66.6 ± 4.8, resolved     -74.7 ± 9.6, resolved
rca16_ama2_k8  rca16_kit      200    +31.5 ± 10.5, resolved      +23.3 ± 14.5, not resolved  -120.7 ± 4.6, resolved    -120.3 ± 7.3, resolved
rca16_ama4_k4  rca16_kit      200    +58.5 ± 12.6, resolved      +50.2 ± 15.2, resolved      -74.3 ± 5.8, resolved     -83.9 ± 10.1, resolved
rca16_ama4_k8  rca16_kit      200    -35.4 ± 13.8, resolved      -51.4 ± 15.3, resolved      -141.1 ± 5.9, resolved    -139.6 ± 8.6, resolved
rca16_ama1_k4  rca16_kit      200    +71.8 ± 12.3, resolved      +58.7 ± 14.5, resolved      -54.7 ± 5.7, resolved     -53.4 ± 8.5, resolved
rca16_ama1_k8  rca16_kit      200    +29.7 ± 13.2, resolved      +21.0 ± 13.0, not resolved  -94.4 ± 5.5, resolved     -94.5 ± 8.6, resolved
rca16_ama3_k4  rca16_kit      200    +69.8 ± 12.6, resolved      +54.3 ± 15.1, resolved      -73.0 ± 5.8, resolved     -71.1 ± 9.4, resolved
rca16_ama3_k8  rca16_kit      200    +11.6 ± 13.3, not resolved  +0.1 ± 14.3, not resolved   -138.7 ± 5.6, resolved    -134.0 ± 10.3, resolved
rca16_ama2_k4  rca16_ama4_k4  200    +25.5 ± 9.2, resolved       +27.4 ± 15.9, not resolved  +7.6 ± 4.3, not resolved  +9.2 ± 10.6, not resolved
rca16_ama2_k4  rca16_ama3_k4  200    +14.2 ± 7.9, not resolved   +23.4 ± 13.8, not resolved  +6.4 ± 3.3, not resolved  -3.6 ± 8.9, not resolved
rca16_ama2_k8  rca16_ama4_k8  200    +66.9 ± 11.4, resolved      +74.7 ± 16.2, resolved      +20.3 ± 5.0, resolved     +19.3 ± 9.2, resolved
rca16_ama2_k8  rca16_ama3_k8  200    +19.9 ± 9.7, resolved       +23.2 ± 14.1, not resolved  +18.0 ± 4.3, resolved     +13.7 ± 9.3, not resolved
rca16_ama1_k4  rca16_ama2_k4  200    -12.3 ± 7.5, not resolved   -18.9 ± 12.8, not resolved  +11.9 ± 3.3, resolved     +21.3 ± 8.9, resolved
rca16_ama1_k4  rca16_ama4_k4  200    +13.2 ± 8.1, not resolved   +8.5 ± 11.9, not resolved   +19.6 ± 3.8, resolved     +30.5 ± 8.8, resolved
rca16_ama1_k4  rca16_ama3_k4  200    +2.0 ± 2.9, not resolved    +4.4 ± 7.2, not resolved    +18.3 ± 1.1, resolved     +17.7 ± 4.1, resolved
rca16_ama1_k8  rca16_ama2_k8  200    -1.8 ± 9.9, not resolved    -2.2 ± 13.6, not resolved   +26.3 ± 4.4, resolved     +25.8 ± 8.5, resolved
rca16_ama1_k8  rca16_ama4_k8  200    +65.1 ± 11.8, resolved      +72.4 ± 15.8, resolved      +46.7 ± 4.8, resolved     +45.1 ± 7.1, resolved
rca16_ama1_k8  rca16_ama3_k8  200    +18.0 ± 2.4, resolved       +20.9 ± 8.2, resolved       +44.4 ± 1.3, resolved     +39.5 ± 5.0, resolved
rca16_ama3_k4  rca16_ama4_k4  200    +11.2 ± 7.4, not resolved   +4.0 ± 11.8, not resolved   +1.3 ± 3.8, not resolved  +12.8 ± 9.1, not resolved
rca16_ama3_k8  rca16_ama4_k8  200    +47.0 ± 11.6, resolved      +51.5 ± 15.5, resolved      +2.3 ± 4.7, not resolved  +5.6 ± 8.7, not resolved
=============  =============  =====  ==========================  ==========================  ========================  =========================

The first 5 vectors of rca16_exact, rerun at a fifth of the step, gave the same delays within 0.62 ps.

Corner ss (mos_ss, 1.08 V, 125 C)
---------------------------------

The window is 4.7 ns, the longest ripple of any block with a full carry chain plus 0.4 ns, and the step 10 ps.

=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
block          vectors  no crossing  mean delay (ps)  median delay (ps)  mean energy (fJ)  median energy (fJ)  input energy (fJ)  settled energy (fJ)  ripple, ci rising (ps)  ripple, ci falling (ps)  mean absolute error  energy x delay^2 (fJ ns^2)  sites
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
rca16_exact    200      0            958.8            882.2              367.6             362.5               112.9              373.0                3750                    4272                     0.0000               338                         272
rca16_kit      200      0            807.5            760.3              387.4             383.8               76.6               393.1                2883                    3046                     0.0000               253                         448
rca16_ama2_k4  100      0            952.7            915.5              338.8             324.8               97.2               344.1                3571                    4092                     3.5989               307                         248
rca16_ama2_k8  100      0            868.9            790.0              294.5             288.9               83.4               299.7                3417                    3934                     58.4451              222                         224
rca16_ama4_k4  100      0            913.1            863.7              332.6             321.9               95.8               337.9                none                    none                     4.1081               277                         248
rca16_ama4_k8  100      0            774.8            675.1              280.0             275.0               75.8               285.3                none                    none                     66.9635              168                         224
rca16_ama1_k4  100      0            929.6            866.6              348.4             344.6               102.5              354.1                3704                    4229                     2.1899               301                         256
rca16_ama1_k8  100      0            878.5            802.6              317.1             310.1               91.8               322.6                3719                    4238                     34.7535              245                         240
rca16_ama3_k4  100      0            927.6            853.3              334.7             331.3               97.5               340.2                3594                    4121                     4.3909               288                         244
rca16_ama3_k8  100      0            848.2            772.9              282.4             282.8               77.7               287.3                3398                    3931                     70.2149              203                         216
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====

Paired differences, first block less second:

=============  =============  =====  ==========================  ==========================  ========================  ==========================
block          against        pairs  mean delay (ps)             median delay (ps)           mean energy (fJ)          median energy (fJ)
=============  =============  =====  ==========================  ==========================  ========================  ==========================
rca16_kit      rca16_exact    200    -151.4 ± 15.2, resolved     -121.9 ± 27.0, resolved     +19.8 ± 3.8, resolved     +21.3 ± 7.5, resolved
rca16_ama2_k4  rca16_exact    100    -20.0 ± 6.9, resolved       +20.3 ± 20.1, not resolved  -33.7 ± 1.3, resolved     -30.7 ± 6.0, resolved
rca16_ama2_k8  rca16_exact    100    -103.9 ± 14.4, resolved     -105.2 ± 38.7, resolved     -78.0 ± 2.4, resolved     -66.6 ± 11.4, resolved
rca16_ama4_k4  rca16_exact    100    -59.7 ± 24.7, resolved      -31.5 ± 47.7, not resolved  -39.9 ± 5.6, resolved     -33.5 ± 16.5, resolved
rca16_ama4_k8  rca16_exact    100    -198.0 ± 29.8, resolved     -220.1 ± 49.6, resolved     -92.4 ± 6.8, resolved     -80.4 ± 17.9, resolved
rca16_ama1_k4  rca16_exact    100    -43.2 ± 14.0, resolved      -28.6 ± 37.1, not resolved  -24.1 ± 3.6, resolved     -10.8 ± 13.9, not resolved
rca16_ama1_k8  rca16_exact    100    -94.2 ± 27.7, resolved      -92.6 ± 49.1, not resolved  -55.3 ± 5.9, resolved     -45.4 ± 17.7, resolved
rca16_ama3_k4  rca16_exact    100    -45.2 ± 19.4, resolved      -41.9 ± 37.7, not resolved  -37.7 ± 4.3, resolved     -24.1 ± 14.7, not resolved
rca16_ama3_k8  rca16_exact    100    -124.5 ± 28.5, resolved     -122.3 ± 50.4, resolved     -90.0 ± 6.0, resolved     -72.6 ± 17.9, resolved
rca16_ama2_k4  rca16_kit      100    +127.0 ± 25.2, resolved     +151.4 ± 40.6, resolved     -54.2 ± 5.5, resolved     -63.9 ± 13.8, resolved
rca16_ama2_k8  rca16_kit      100    +43.1 ± 26.6, not resolved  +26.0 ± 34.3, not resolved  -98.5 ± 5.2, resolved     -99.9 ± 8.4, resolved
rca16_ama4_k4  rca16_kit      100    +87.4 ± 30.7, resolved      +99.7 ± 42.4, resolved      -60.3 ± 6.7, resolved     -66.8 ± 11.2, resolved
rca16_ama4_k8  rca16_kit      100    -50.9 ± 31.9, not resolved  -89.0 ± 37.0, resolved      -112.9 ± 6.9, resolved    -113.7 ± 11.4, resolved
rca16_ama1_k4  rca16_kit      100    +103.8 ± 27.6, resolved     +102.5 ± 46.4, resolved     -44.6 ± 6.2, resolved     -44.1 ± 10.9, resolved
rca16_ama1_k8  rca16_kit      100    +52.8 ± 32.7, not resolved  +38.5 ± 44.4, not resolved  -75.8 ± 6.2, resolved     -78.6 ± 9.6, resolved
rca16_ama3_k4  rca16_kit      100    +101.9 ± 30.3, resolved     +89.2 ± 39.9, resolved      -58.2 ± 6.3, resolved     -57.4 ± 10.9, resolved
rca16_ama3_k8  rca16_kit      100    +22.5 ± 33.1, not resolved  +8.8 ± 41.5, not resolved   -110.5 ± 6.3, resolved    -105.9 ± 11.1, resolved
rca16_ama2_k4  rca16_ama4_k4  100    +39.7 ± 22.8, not resolved  +51.7 ± 43.7, not resolved  +6.2 ± 5.3, not resolved  +2.9 ± 15.8, not resolved
rca16_ama2_k4  rca16_ama3_k4  100    +25.2 ± 17.8, not resolved  +62.2 ± 35.4, not resolved  +4.0 ± 4.0, not resolved  -6.6 ± 13.3, not resolved
rca16_ama2_k8  rca16_ama4_k8  100    +94.1 ± 26.0, resolved      +115.0 ± 35.6, resolved     +14.5 ± 5.7, resolved     +13.8 ± 12.0, not resolved
rca16_ama2_k8  rca16_ama3_k8  100    +20.6 ± 23.7, not resolved  +17.1 ± 41.1, not resolved  +12.1 ± 5.0, resolved     +6.0 ± 11.7, not resolved
rca16_ama1_k4  rca16_ama2_k4  100    -23.2 ± 11.0, resolved      -48.9 ± 33.4, not resolved  +9.6 ± 3.3, resolved      +19.8 ± 12.5, not resolved
rca16_ama1_k4  rca16_ama4_k4  100    +16.5 ± 19.1, not resolved  +2.9 ± 38.3, not resolved   +15.8 ± 4.6, resolved     +22.7 ± 11.1, resolved
rca16_ama1_k4  rca16_ama3_k4  100    +2.0 ± 12.8, not resolved   +13.3 ± 23.8, not resolved  +13.7 ± 1.8, resolved     +13.3 ± 5.1, resolved
rca16_ama1_k8  rca16_ama2_k8  100    +9.7 ± 24.1, not resolved   +12.5 ± 41.6, not resolved  +22.7 ± 5.1, resolved     +21.2 ± 11.2, not resolved
rca16_ama1_k8  rca16_ama4_k8  100    +103.8 ± 28.7, resolved     +127.5 ± 46.4, resolved     +37.1 ± 5.7, resolved     +35.0 ± 9.1, resolved
rca16_ama1_k8  rca16_ama3_k8  100    +30.3 ± 6.4, resolved       +29.7 ± 17.1, not resolved  +34.7 ± 1.5, resolved     +27.3 ± 4.9, resolved
rca16_ama3_k4  rca16_ama4_k4  100    +14.5 ± 15.2, not resolved  -10.5 ± 34.5, not resolved  +2.1 ± 4.5, not resolved  +9.5 ± 11.2, not resolved
rca16_ama3_k8  rca16_ama4_k8  100    +73.4 ± 28.4, resolved      +97.8 ± 43.3, resolved      +2.4 ± 5.4, not resolved  +7.8 ± 10.3, not resolved
=============  =============  =====  ==========================  ==========================  ========================  ==========================

The first 5 vectors of rca16_exact, rerun at a fifth of the step, gave the same delays within 0.24 ps.

Corner ff (mos_ff, 1.32 V, -40 C)
---------------------------------

The window is 2.2 ns, the longest ripple of any block with a full carry chain plus 0.4 ns, and the step 10 ps.

=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
block          vectors  no crossing  mean delay (ps)  median delay (ps)  mean energy (fJ)  median energy (fJ)  input energy (fJ)  settled energy (fJ)  ripple, ci rising (ps)  ripple, ci falling (ps)  mean absolute error  energy x delay^2 (fJ ns^2)  sites
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====
rca16_exact    200      0            394.0            370.4              575.5             562.9               180.2              583.3                1565                    1732                     0.0000               89                          272
rca16_kit      200      0            337.6            318.8              603.5             595.7               122.2              610.8                1201                    1229                     0.0000               69                          448
rca16_ama2_k4  100      0            390.3            367.8              527.9             512.2               155.2              536.1                1490                    1657                     3.5989               80                          248
rca16_ama2_k8  100      0            357.5            331.0              458.4             453.2               133.2              466.7                1423                    1589                     58.4451              59                          224
rca16_ama4_k4  100      0            370.0            351.1              515.6             508.5               152.9              524.0                none                    none                     4.1081               71                          248
rca16_ama4_k8  100      0            318.6            284.0              436.0             426.5               121.1              444.1                none                    none                     66.9635              44                          224
rca16_ama1_k4  100      0            379.8            363.1              542.8             540.3               163.6              551.6                1543                    1713                     2.1899               78                          256
rca16_ama1_k8  100      0            359.2            329.3              495.1             483.0               146.4              503.2                1546                    1714                     34.7535              64                          240
rca16_ama3_k4  100      0            379.7            355.0              520.7             522.6               155.2              529.0                1499                    1668                     4.3909               75                          244
rca16_ama3_k8  100      0            345.6            312.6              439.0             434.5               123.6              446.9                1416                    1588                     70.2149              52                          216
=============  =======  ===========  ===============  =================  ================  ==================  =================  ===================  ======================  =======================  ===================  ==========================  =====

Paired differences, first block less second:

=============  =============  =====  ==========================  ==========================  =========================  ==========================
block          against        pairs  mean delay (ps)             median delay (ps)           mean energy (fJ)           median energy (fJ)
=============  =============  =====  ==========================  ==========================  =========================  ==========================
rca16_kit      rca16_exact    200    -56.4 ± 6.1, resolved       -51.6 ± 9.4, resolved       +28.0 ± 5.7, resolved      +32.8 ± 11.3, resolved
rca16_ama2_k4  rca16_exact    100    -9.0 ± 2.4, resolved        -3.1 ± 7.9, not resolved    -54.0 ± 1.9, resolved      -46.1 ± 10.0, resolved
rca16_ama2_k8  rca16_exact    100    -41.8 ± 5.7, resolved       -39.9 ± 15.6, resolved      -123.5 ± 3.6, resolved     -105.1 ± 18.6, resolved
rca16_ama4_k4  rca16_exact    100    -29.4 ± 8.1, resolved       -19.8 ± 18.1, not resolved  -66.3 ± 7.4, resolved      -49.8 ± 26.3, not resolved
rca16_ama4_k8  rca16_exact    100    -80.8 ± 12.1, resolved      -86.8 ± 19.7, resolved      -145.9 ± 10.3, resolved    -131.8 ± 28.3, resolved
rca16_ama1_k4  rca16_exact    100    -19.6 ± 5.4, resolved       -7.7 ± 15.2, not resolved   -39.1 ± 5.3, resolved      -18.0 ± 22.2, not resolved
rca16_ama1_k8  rca16_exact    100    -40.2 ± 11.6, resolved      -41.5 ± 20.3, resolved      -86.8 ± 9.1, resolved      -75.3 ± 28.2, resolved
rca16_ama3_k4  rca16_exact    100    -19.6 ± 6.0, resolved       -15.8 ± 15.1, not resolved  -61.3 ± 6.0, resolved      -35.7 ± 24.0, not resolved
rca16_ama3_k8  rca16_exact    100    -53.8 ± 11.8, resolved      -58.2 ± 20.0, resolved      -142.9 ± 9.3, resolved     -123.8 ± 28.5, resolved
rca16_ama2_k4  rca16_kit      100    +45.9 ± 9.9, resolved       +47.3 ± 15.4, resolved      -83.6 ± 7.9, resolved      -90.6 ± 21.5, resolved
rca16_ama2_k8  rca16_kit      100    +13.1 ± 10.6, not resolved  +10.5 ± 13.5, not resolved  -153.1 ± 7.6, resolved     -149.5 ± 13.3, resolved
rca16_ama4_k4  rca16_kit      100    +25.5 ± 10.7, resolved      +30.6 ± 17.2, not resolved  -95.9 ± 9.2, resolved      -94.3 ± 17.0, resolved
rca16_ama4_k8  rca16_kit      100    -25.9 ± 12.8, resolved      -36.5 ± 12.7, resolved      -175.5 ± 10.5, resolved    -176.3 ± 17.7, resolved
rca16_ama1_k4  rca16_kit      100    +35.3 ± 10.7, resolved      +42.6 ± 15.7, resolved      -68.7 ± 9.0, resolved      -62.5 ± 16.5, resolved
rca16_ama1_k8  rca16_kit      100    +14.7 ± 13.3, not resolved  +8.8 ± 17.7, not resolved   -116.4 ± 9.6, resolved     -119.8 ± 14.9, resolved
rca16_ama3_k4  rca16_kit      100    +35.3 ± 11.0, resolved      +34.5 ± 16.3, resolved      -90.8 ± 9.1, resolved      -80.2 ± 16.8, resolved
rca16_ama3_k8  rca16_kit      100    +1.1 ± 13.3, not resolved   -7.9 ± 13.9, not resolved   -172.5 ± 9.7, resolved     -168.2 ± 16.6, resolved
rca16_ama2_k4  rca16_ama4_k4  100    +20.4 ± 7.2, resolved       +16.7 ± 17.5, not resolved  +12.3 ± 7.1, not resolved  +3.7 ± 24.7, not resolved
rca16_ama2_k4  rca16_ama3_k4  100    +10.6 ± 5.1, resolved       +12.8 ± 14.0, not resolved  +7.3 ± 5.4, not resolved   -10.4 ± 21.2, not resolved
rca16_ama2_k8  rca16_ama4_k8  100    +39.0 ± 10.6, resolved      +46.9 ± 13.5, resolved      +22.4 ± 8.8, resolved      +26.7 ± 18.6, not resolved
rca16_ama2_k8  rca16_ama3_k8  100    +11.9 ± 9.8, not resolved   +18.3 ± 14.6, not resolved  +19.4 ± 7.9, resolved      +18.7 ± 18.0, not resolved
rca16_ama1_k4  rca16_ama2_k4  100    -10.6 ± 4.5, resolved       -4.7 ± 13.9, not resolved   +14.9 ± 4.9, resolved      +28.1 ± 19.2, not resolved
rca16_ama1_k4  rca16_ama4_k4  100    +9.8 ± 5.8, not resolved    +12.0 ± 14.0, not resolved  +27.2 ± 6.4, resolved      +31.8 ± 17.2, not resolved
rca16_ama1_k4  rca16_ama3_k4  100    +0.0 ± 2.6, not resolved    +8.1 ± 9.6, not resolved    +22.2 ± 2.1, resolved      +17.7 ± 8.0, resolved
rca16_ama1_k8  rca16_ama2_k8  100    +1.7 ± 10.0, not resolved   -1.7 ± 16.4, not resolved   +36.7 ± 8.0, resolved      +29.8 ± 17.3, not resolved
rca16_ama1_k8  rca16_ama4_k8  100    +40.6 ± 11.5, resolved      +45.3 ± 17.4, resolved      +59.1 ± 8.7, resolved      +56.5 ± 14.4, resolved
rca16_ama1_k8  rca16_ama3_k8  100    +13.6 ± 2.8, resolved       +16.7 ± 9.7, not resolved   +56.1 ± 2.5, resolved      +48.5 ± 6.9, resolved
rca16_ama3_k4  rca16_ama4_k4  100    +9.8 ± 5.8, not resolved    +3.9 ± 13.4, not resolved   +5.0 ± 6.5, not resolved   +14.1 ± 17.2, not resolved
rca16_ama3_k8  rca16_ama4_k8  100    +27.0 ± 11.3, resolved      +28.6 ± 14.1, resolved      +3.0 ± 8.4, not resolved   +8.0 ± 15.2, not resolved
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
delay of 0x0000 + 0xFFFF, ci rising, against OpenSTA                                                     2373.2 ps            2211.5 ps                   within 15%
the same, ci falling                                                                                     2666.9 ps            2566.1 ps                   within 15%
fall less rise                                                                                           293.7 ps             354.6 ps                    same sign, within 30%
energy of 0x0000 + 0xFFFF, ci rising, against the Liberty's internal energy and C V^2 of the carry nets  435.3 fJ             436.3 fJ (208.2 + 228.2)    within 30%
input energy of the same vector, against C V^2 of carry[0]                                               15.58 fJ             15.48 fJ                    within 30%
settled energy added by 10 fF on carry[8], which rises                                                   14.29 fJ             14.40 fJ                    within 10%
settled energy added by 10 fF on sum[8], which falls                                                     0.16 fJ              14.40 fJ                    under a tenth
delay of 0x8000 + 0 to 0x7FFF + 1, whose s[15] falls and returns                                         2278.5 ps to sum_15  2373.2 ps, the full ripple  a delay
=======================================================================================================  ===================  ==========================  =====================
