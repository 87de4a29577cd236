# written by gen/lef.tcl from build/mag/hapra_ama1_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_ama1_1
  CLASS CORE ;
  FOREIGN hapra_ama1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.578000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.500 0.335 3.280 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.578000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.295 0.500 6.455 3.280 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.885 2.160 1.320 2.190 ;
        RECT 0.885 2.000 3.620 2.160 ;
        RECT 0.885 1.680 1.320 2.000 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.572000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.480 1.320 1.500 ;
        RECT 0.515 1.290 4.620 1.480 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.533000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.800 1.820 4.745 2.190 ;
        RECT 1.500 1.660 5.650 1.820 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
        RECT 0.685 3.020 0.845 3.560 ;
        RECT 2.725 3.020 2.885 3.560 ;
        RECT 3.235 3.020 3.395 3.560 ;
        RECT 4.255 3.020 4.415 3.560 ;
        RECT 5.785 3.020 5.945 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.550 0.895 0.710 ;
        RECT 2.165 0.550 2.425 0.710 ;
        RECT 3.185 0.550 3.445 0.710 ;
        RECT 5.735 0.550 5.995 0.710 ;
        RECT 0.685 0.220 0.845 0.550 ;
        RECT 2.215 0.220 2.375 0.550 ;
        RECT 3.235 0.220 3.395 0.550 ;
        RECT 5.785 0.220 5.945 0.550 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.625 2.530 1.945 2.630 ;
        RECT 3.155 2.530 3.475 2.630 ;
        RECT 5.195 2.530 5.515 2.630 ;
        RECT 0.545 2.370 3.475 2.530 ;
        RECT 3.695 2.370 4.975 2.530 ;
        RECT 5.195 2.370 6.085 2.530 ;
        RECT 0.545 1.950 0.705 2.370 ;
        RECT 1.625 2.340 1.945 2.370 ;
        RECT 3.155 2.340 3.475 2.370 ;
        RECT 5.195 2.340 5.515 2.370 ;
        RECT 5.925 1.950 6.085 2.370 ;
        RECT 4.890 1.320 5.150 1.480 ;
        RECT 4.940 1.110 5.100 1.320 ;
        RECT 1.145 0.950 2.935 1.110 ;
        RECT 3.165 0.950 5.100 1.110 ;
        RECT 3.165 0.890 3.465 0.950 ;
        RECT 1.625 0.470 1.945 0.770 ;
        RECT 4.715 0.470 5.515 0.770 ;
      LAYER Metal2 ;
        RECT 1.685 0.475 1.885 2.630 ;
        RECT 3.215 0.855 3.415 2.630 ;
        RECT 5.255 0.475 5.455 2.630 ;
  END
END hapra_ama1_1
END LIBRARY

