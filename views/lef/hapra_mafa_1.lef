# written by gen/lef.tcl from build/mag/hapra_mafa_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_mafa_1
  CLASS CORE ;
  FOREIGN hapra_mafa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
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
        RECT 7.755 0.500 7.915 3.280 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.884000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.965 2.160 4.955 2.840 ;
        RECT 0.975 2.000 6.160 2.160 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.884000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.290 5.705 1.480 ;
        RECT 3.965 0.890 4.955 1.290 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.663000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 1.685 5.225 1.820 ;
        RECT 0.515 1.660 5.225 1.685 ;
        RECT 0.515 1.290 1.230 1.660 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 0.685 2.600 0.845 3.560 ;
        RECT 1.705 3.020 1.865 3.560 ;
        RECT 4.675 3.020 4.835 3.560 ;
        RECT 5.695 3.020 5.855 3.560 ;
        RECT 7.245 2.600 7.405 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.950 0.895 1.110 ;
        RECT 7.195 0.950 7.455 1.110 ;
        RECT 0.685 0.220 0.845 0.950 ;
        RECT 1.655 0.550 1.915 0.710 ;
        RECT 4.625 0.550 4.885 0.710 ;
        RECT 5.645 0.550 5.905 0.710 ;
        RECT 1.705 0.220 1.865 0.550 ;
        RECT 4.675 0.220 4.835 0.550 ;
        RECT 5.695 0.220 5.855 0.550 ;
        RECT 7.245 0.220 7.405 0.950 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.445 3.020 2.765 3.320 ;
        RECT 1.145 2.370 3.245 2.530 ;
        RECT 3.465 2.340 3.785 2.630 ;
        RECT 5.135 2.370 6.415 2.530 ;
        RECT 0.520 1.865 0.730 2.295 ;
        RECT 6.735 2.160 6.895 3.280 ;
        RECT 7.385 2.160 7.545 2.210 ;
        RECT 6.735 2.000 7.545 2.160 ;
        RECT 5.885 1.295 6.555 1.505 ;
        RECT 1.145 0.950 3.245 1.110 ;
        RECT 5.135 0.950 6.415 1.110 ;
        RECT 6.735 0.770 6.895 2.000 ;
        RECT 7.385 1.950 7.545 2.000 ;
        RECT 2.445 0.470 2.765 0.770 ;
        RECT 3.465 0.470 3.785 0.770 ;
        RECT 6.710 0.470 6.920 0.770 ;
      LAYER Metal2 ;
        RECT 2.505 3.270 2.705 3.315 ;
        RECT 0.525 3.070 6.130 3.270 ;
        RECT 0.525 1.935 0.725 3.070 ;
        RECT 2.505 0.475 2.705 3.070 ;
        RECT 3.525 0.720 3.725 2.630 ;
        RECT 5.930 1.255 6.130 3.070 ;
        RECT 6.715 0.720 6.915 0.765 ;
        RECT 3.525 0.520 6.915 0.720 ;
        RECT 3.525 0.475 3.725 0.520 ;
        RECT 6.715 0.475 6.915 0.520 ;
  END
END hapra_mafa_1
END LIBRARY

