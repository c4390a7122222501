VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ib_nand6_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ib_nand6_1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.725 0.830 2.725 1.090 3.235 1.090 3.235 1.570 3.565 1.570 3.565 1.310 3.395 1.310 3.395 0.830 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.725 1.310 3.055 1.570 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 1.310 2.545 1.570 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.195 0.830 1.195 1.090 1.705 1.090 1.705 1.570 2.035 1.570 2.035 1.310 1.865 1.310 1.865 0.830 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 1.310 1.525 1.570 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.790 1.015 2.050 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.745 0.830 3.745 1.790 1.195 1.790 1.195 2.530 1.355 2.530 1.355 2.050 2.215 2.050 2.215 2.530 2.375 2.530 2.375 2.050 3.235 2.050 3.235 2.530 3.395 2.530 3.395 2.050 3.905 2.050 3.905 0.830 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.685 2.270 0.685 3.560 0.000 3.560 0.000 4.000 4.320 4.000 4.320 3.560 3.905 3.560 3.905 2.270 3.745 2.270 3.745 3.560 2.885 3.560 2.885 2.270 2.725 2.270 2.725 3.560 1.865 3.560 1.865 2.270 1.705 2.270 1.705 3.560 0.845 3.560 0.845 2.270 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 0.685 0.220 0.685 0.750 0.845 0.750 0.845 0.220 4.320 0.220 4.320 -0.220 ;
    END
  END VSS
END ib_nand6_1

END LIBRARY
