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
        POLYGON 2.680 0.900 2.680 1.060 2.730 1.060 2.730 1.570 3.060 1.570 3.060 1.310 2.890 1.310 2.890 1.060 2.940 1.060 2.940 0.900 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.170 0.900 2.170 1.060 2.220 1.060 2.220 1.570 2.550 1.570 2.550 1.310 2.380 1.310 2.380 1.060 2.430 1.060 2.430 0.900 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.660 0.900 1.660 1.060 1.710 1.060 1.710 1.570 2.040 1.570 2.040 1.310 1.870 1.310 1.870 1.060 1.920 1.060 1.920 0.900 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.150 0.900 1.150 1.060 1.200 1.060 1.200 1.570 1.530 1.570 1.530 1.310 1.360 1.310 1.360 1.060 1.410 1.060 1.410 0.900 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.640 0.900 0.640 1.060 0.690 1.060 0.690 1.570 1.020 1.570 1.020 1.310 0.850 1.310 0.850 1.060 0.900 1.060 0.900 0.900 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.130 0.900 0.130 1.060 0.180 1.060 0.180 1.570 0.510 1.570 0.510 1.310 0.340 1.310 0.340 1.060 0.390 1.060 0.390 0.900 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.190 0.900 3.190 1.060 3.240 1.060 3.240 1.790 0.180 1.790 0.180 2.320 0.130 2.320 0.130 2.480 0.390 2.480 0.390 2.320 0.340 2.320 0.340 2.050 1.200 2.050 1.200 2.320 1.150 2.320 1.150 2.480 1.410 2.480 1.410 2.320 1.360 2.320 1.360 2.050 2.220 2.050 2.220 2.320 2.170 2.320 2.170 2.480 2.430 2.480 2.430 2.320 2.380 2.320 2.380 2.050 3.240 2.050 3.240 2.320 3.190 2.320 3.190 2.480 3.450 2.480 3.450 2.320 3.400 2.320 3.400 1.060 3.450 1.060 3.450 0.900 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 2.320 0.900 2.480 ;
        RECT 1.660 2.320 1.920 2.480 ;
        RECT 2.680 2.320 2.940 2.480 ;
        RECT 0.690 2.480 0.850 2.800 ;
        RECT 1.710 2.480 1.870 2.800 ;
        RECT 2.730 2.480 2.890 2.800 ;
        RECT 0.640 2.800 0.900 2.960 ;
        RECT 1.660 2.800 2.940 2.960 ;
        RECT 0.690 2.960 0.850 3.140 ;
        RECT 2.220 2.960 2.380 3.140 ;
        RECT 2.730 2.960 2.890 3.140 ;
        RECT 0.640 3.140 0.900 3.300 ;
        RECT 2.170 3.140 2.940 3.300 ;
        RECT 0.690 3.300 0.850 3.560 ;
        RECT 2.220 3.300 2.380 3.560 ;
        RECT 2.730 3.300 2.890 3.560 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.000 -0.220 0.000 0.220 0.180 0.220 0.180 0.560 0.130 0.560 0.130 0.720 0.390 0.720 0.390 0.560 0.340 0.560 0.340 0.220 3.840 0.220 3.840 -0.220 ;
    END
  END VSS
END ib_nand6_1

END LIBRARY
