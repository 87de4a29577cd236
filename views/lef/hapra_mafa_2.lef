# written by gen/lef.tcl from build/mag/hapra_mafa_2.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_mafa_2
  CLASS CORE ;
  FOREIGN hapra_mafa_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.224000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.480 0.335 3.280 ;
        RECT 1.195 1.480 1.355 3.280 ;
        RECT 0.175 1.290 1.355 1.480 ;
        RECT 0.175 0.500 0.335 1.290 ;
        RECT 1.195 0.500 1.355 1.290 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.646000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.835 0.500 11.995 3.280 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.326000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.045 2.160 9.035 2.840 ;
        RECT 1.995 2.000 10.240 2.160 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.326000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.440 1.290 9.785 1.480 ;
        RECT 8.045 0.890 9.035 1.290 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.105000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.100 1.685 9.305 1.820 ;
        RECT 1.535 1.660 9.305 1.685 ;
        RECT 1.535 1.290 2.260 1.660 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.960 4.000 ;
        RECT 0.685 2.600 0.845 3.560 ;
        RECT 1.705 2.600 1.865 3.560 ;
        RECT 2.725 3.020 2.885 3.560 ;
        RECT 3.745 3.020 3.905 3.560 ;
        RECT 4.765 3.020 4.925 3.560 ;
        RECT 8.755 3.020 8.915 3.560 ;
        RECT 9.775 3.020 9.935 3.560 ;
        RECT 11.325 3.020 11.485 3.560 ;
        RECT 12.345 3.020 12.505 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.950 0.895 1.110 ;
        RECT 1.655 0.950 1.915 1.110 ;
        RECT 0.685 0.220 0.845 0.950 ;
        RECT 1.705 0.220 1.865 0.950 ;
        RECT 2.675 0.550 2.935 0.710 ;
        RECT 3.695 0.550 3.955 0.710 ;
        RECT 4.715 0.550 4.975 0.710 ;
        RECT 8.705 0.550 8.965 0.710 ;
        RECT 9.725 0.550 9.985 0.710 ;
        RECT 11.275 0.550 11.535 0.710 ;
        RECT 12.295 0.550 12.555 0.710 ;
        RECT 2.725 0.220 2.885 0.550 ;
        RECT 3.745 0.220 3.905 0.550 ;
        RECT 4.765 0.220 4.925 0.550 ;
        RECT 8.755 0.220 8.915 0.550 ;
        RECT 9.775 0.220 9.935 0.550 ;
        RECT 11.325 0.220 11.485 0.550 ;
        RECT 12.345 0.220 12.505 0.550 ;
        RECT 0.000 -0.220 12.960 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 5.505 3.020 5.825 3.320 ;
        RECT 6.525 3.020 6.845 3.320 ;
        RECT 2.165 2.370 7.325 2.530 ;
        RECT 7.545 2.340 7.865 2.630 ;
        RECT 9.215 2.370 10.495 2.530 ;
        RECT 1.540 1.865 1.750 2.295 ;
        RECT 10.815 2.160 10.975 3.280 ;
        RECT 11.465 2.160 11.625 2.210 ;
        RECT 10.815 2.000 11.625 2.160 ;
        RECT 9.965 1.295 10.635 1.505 ;
        RECT 2.165 0.950 7.325 1.110 ;
        RECT 9.215 0.950 10.495 1.110 ;
        RECT 10.815 0.770 10.975 2.000 ;
        RECT 11.465 1.950 11.625 2.000 ;
        RECT 6.525 0.710 6.845 0.770 ;
        RECT 5.535 0.550 6.845 0.710 ;
        RECT 6.525 0.470 6.845 0.550 ;
        RECT 7.545 0.470 7.865 0.770 ;
        RECT 10.790 0.470 11.000 0.770 ;
      LAYER Metal2 ;
        RECT 5.565 3.270 5.765 3.315 ;
        RECT 6.585 3.270 6.785 3.315 ;
        RECT 1.545 3.070 10.210 3.270 ;
        RECT 1.545 1.935 1.745 3.070 ;
        RECT 5.565 3.025 5.765 3.070 ;
        RECT 6.585 0.475 6.785 3.070 ;
        RECT 7.605 0.720 7.805 2.630 ;
        RECT 10.010 1.255 10.210 3.070 ;
        RECT 10.795 0.720 10.995 0.765 ;
        RECT 7.605 0.520 10.995 0.720 ;
        RECT 7.605 0.475 7.805 0.520 ;
        RECT 10.795 0.475 10.995 0.520 ;
  END
END hapra_mafa_2
END LIBRARY

