VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ib_nand6_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ib_nand6_1 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.730 0.850 2.730 1.570 3.060 1.570 3.060 1.310 2.890 1.310 2.890 0.850 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.220 0.850 2.220 1.570 2.550 1.570 2.550 1.310 2.380 1.310 2.380 0.850 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.710 0.850 1.710 1.570 2.040 1.570 2.040 1.310 1.870 1.310 1.870 0.850 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.200 0.850 1.200 1.570 1.530 1.570 1.530 1.310 1.360 1.310 1.360 0.850 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.690 0.850 0.690 1.570 1.020 1.570 1.020 1.310 0.850 1.310 0.850 0.850 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.180 1.310 0.180 2.050 0.510 2.050 0.510 1.790 0.340 1.790 0.340 1.310 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.240 0.850 3.240 1.790 0.690 1.790 0.690 2.530 0.850 2.530 0.850 2.050 1.710 2.050 1.710 2.530 1.870 2.530 1.870 2.050 2.730 2.050 2.730 2.530 2.890 2.530 2.890 2.050 3.400 2.050 3.400 0.850 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.180 2.270 0.180 3.560 0.000 3.560 0.000 4.000 3.840 4.000 3.840 3.560 3.400 3.560 3.400 2.270 3.240 2.270 3.240 3.560 2.380 3.560 2.380 2.270 2.220 2.270 2.220 3.560 1.360 3.560 1.360 2.270 1.200 2.270 1.200 3.560 0.340 3.560 0.340 2.270 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 0.180 0.220 0.180 0.770 0.340 0.770 0.340 0.220 3.840 0.220 3.840 -0.220 ;
    END
  END VSS
END ib_nand6_1

END LIBRARY
