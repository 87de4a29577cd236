# written by gen/lef.tcl from build/mag/hapra_ama1_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hapra_ama1_1
  CLASS CORE ;
  FOREIGN hapra_ama1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.578000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.785 0.500 5.945 3.280 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.578000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.500 0.335 3.280 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.115 2.160 3.825 2.550 ;
        RECT 3.045 2.000 3.825 2.160 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.572000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.345 1.480 5.230 1.820 ;
        RECT 1.910 1.290 5.230 1.480 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.533000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.820 2.865 2.150 ;
        RECT 4.005 2.000 4.720 2.160 ;
        RECT 4.005 1.820 4.165 2.000 ;
        RECT 0.855 1.660 4.165 1.820 ;
        RECT 0.940 1.480 1.100 1.660 ;
        RECT 0.890 1.320 1.150 1.480 ;
        RECT 0.940 1.290 1.100 1.320 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
        RECT 0.685 3.020 0.845 3.560 ;
        RECT 2.215 3.020 2.375 3.560 ;
        RECT 3.235 3.020 3.395 3.560 ;
        RECT 5.275 3.020 5.435 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.550 0.895 0.710 ;
        RECT 3.185 0.550 3.445 0.710 ;
        RECT 5.225 0.550 5.485 0.710 ;
        RECT 0.685 0.220 0.845 0.550 ;
        RECT 3.235 0.220 3.395 0.550 ;
        RECT 5.275 0.220 5.435 0.550 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.115 2.530 1.435 2.630 ;
        RECT 0.515 2.370 1.435 2.530 ;
        RECT 1.655 2.370 2.935 2.530 ;
        RECT 4.205 2.370 5.575 2.530 ;
        RECT 0.515 1.950 0.675 2.370 ;
        RECT 1.115 2.340 1.435 2.370 ;
        RECT 1.400 1.320 1.660 1.480 ;
        RECT 1.450 1.110 1.610 1.320 ;
        RECT 5.415 1.110 5.575 2.370 ;
        RECT 1.450 0.950 5.575 1.110 ;
        RECT 1.115 0.710 1.435 0.770 ;
        RECT 1.115 0.550 1.915 0.710 ;
        RECT 3.695 0.550 4.465 0.710 ;
        RECT 1.115 0.470 1.435 0.550 ;
      LAYER Metal2 ;
        RECT 1.175 0.475 1.375 2.630 ;
  END
END hapra_ama1_1
END LIBRARY

