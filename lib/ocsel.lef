VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocsel__buf_1
  CLASS CORE ;
  FOREIGN ocsel__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 1.920 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 1.275 1.765 1.605 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.175 0.085 0.345 0.775 ;
      RECT 1.125 0.085 1.295 1.105 ;
      RECT 1.555 0.435 1.725 1.275 ;
      RECT 0.605 0.445 0.775 2.945 ;
      RECT 0.775 1.275 1.295 1.605 ;
      RECT 1.555 1.605 1.725 2.895 ;
      RECT 1.125 1.885 1.295 3.245 ;
      RECT 0.175 2.275 0.345 3.245 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END ocsel__buf_1

MACRO ocsel__buf_2
  CLASS CORE ;
  FOREIGN ocsel__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 2.400 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 1.275 1.765 1.605 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.175 0.085 0.345 0.825 ;
      RECT 1.125 0.085 1.295 1.105 ;
      RECT 1.985 0.085 2.155 1.105 ;
      RECT 1.555 0.435 1.725 1.275 ;
      RECT 0.605 0.495 0.775 2.865 ;
      RECT 0.775 1.275 1.295 1.605 ;
      RECT 1.555 1.605 1.725 2.895 ;
      RECT 1.125 1.885 1.295 3.245 ;
      RECT 1.985 1.885 2.155 3.245 ;
      RECT 0.175 2.195 0.345 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
  END
END ocsel__buf_2

MACRO ocsel__buf_4
  CLASS CORE ;
  FOREIGN ocsel__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 3.360 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 1.275 1.765 1.605 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.175 0.085 0.345 1.105 ;
      RECT 1.125 0.085 1.295 1.105 ;
      RECT 1.985 0.085 2.155 1.105 ;
      RECT 2.845 0.085 3.015 1.105 ;
      RECT 0.605 0.435 0.775 2.895 ;
      RECT 1.555 0.435 1.725 1.275 ;
      RECT 2.415 0.435 2.585 2.895 ;
      RECT 0.775 1.275 1.295 1.605 ;
      RECT 1.765 1.545 2.415 1.605 ;
      RECT 1.555 1.605 2.415 1.715 ;
      RECT 1.555 1.715 1.725 2.895 ;
      RECT 0.175 1.885 0.345 3.245 ;
      RECT 1.125 1.885 1.295 3.245 ;
      RECT 1.985 1.885 2.155 3.245 ;
      RECT 2.845 1.885 3.015 3.245 ;
      RECT 0.000 3.245 3.360 3.415 ;
  END
END ocsel__buf_4

MACRO ocsel__clkbuf_2
  CLASS CORE ;
  FOREIGN ocsel__clkbuf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 2.400 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 1.275 1.765 1.605 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.175 0.085 0.345 0.775 ;
      RECT 1.125 0.085 1.295 0.825 ;
      RECT 1.985 0.085 2.155 0.825 ;
      RECT 0.605 0.445 0.775 2.835 ;
      RECT 1.555 0.495 1.725 1.275 ;
      RECT 0.775 1.275 1.295 1.605 ;
      RECT 1.555 1.605 1.725 2.895 ;
      RECT 1.125 1.885 1.295 3.245 ;
      RECT 1.985 1.885 2.155 3.245 ;
      RECT 0.175 2.165 0.345 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
  END
END ocsel__clkbuf_2

MACRO ocsel__clkbuf_4
  CLASS CORE ;
  FOREIGN ocsel__clkbuf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 3.360 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 1.275 1.765 1.605 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.175 0.085 0.345 0.825 ;
      RECT 1.125 0.085 1.295 0.825 ;
      RECT 1.985 0.085 2.155 0.825 ;
      RECT 2.845 0.085 3.015 0.825 ;
      RECT 0.605 0.495 0.775 2.895 ;
      RECT 1.555 0.495 1.725 1.275 ;
      RECT 2.415 0.495 2.585 2.895 ;
      RECT 0.775 1.275 1.295 1.605 ;
      RECT 1.765 1.545 2.415 1.605 ;
      RECT 1.555 1.605 2.415 1.715 ;
      RECT 1.555 1.715 1.725 2.895 ;
      RECT 0.175 1.885 0.345 3.245 ;
      RECT 1.125 1.885 1.295 3.245 ;
      RECT 1.985 1.885 2.155 3.245 ;
      RECT 2.845 1.885 3.015 3.245 ;
      RECT 0.000 3.245 3.360 3.415 ;
  END
END ocsel__clkbuf_4

MACRO ocsel__cmp42_1
  CLASS CORE ;
  FOREIGN ocsel__cmp42_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.840 0.380 15.205 0.710 ;
      LAYER met1 ;
        RECT 15.150 0.440 15.290 2.890 ;
    END
  END CARRY
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.595 1.750 13.935 1.920 ;
      LAYER met1 ;
        RECT 8.835 1.595 13.995 1.735 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.380 0.345 0.710 ;
      LAYER met1 ;
        RECT 0.070 0.440 0.210 2.890 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.705 0.435 8.005 0.605 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 15.360 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 15.360 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 15.360 3.570 ;
    END
  END VPWR
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.210 5.180 1.380 ;
      LAYER met1 ;
        RECT 1.620 1.225 6.770 1.365 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.275 2.270 1.445 ;
      LAYER met1 ;
        RECT 1.190 1.595 6.350 1.735 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.275 5.610 1.445 ;
      LAYER met1 ;
        RECT 0.760 1.965 5.670 2.105 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.745 8.645 1.915 ;
      LAYER met1 ;
        RECT 8.415 1.225 13.565 1.365 ;
    END
  END X4
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.360 0.085 ;
      RECT 0.605 0.085 0.775 0.710 ;
      RECT 1.465 0.085 1.635 0.710 ;
      RECT 3.845 0.085 4.015 0.710 ;
      RECT 4.795 0.085 4.965 0.710 ;
      RECT 6.755 0.085 6.925 0.710 ;
      RECT 8.260 0.085 8.430 0.710 ;
      RECT 10.220 0.085 10.390 0.710 ;
      RECT 11.170 0.085 11.340 0.710 ;
      RECT 13.550 0.085 13.720 0.710 ;
      RECT 14.410 0.085 14.580 0.710 ;
      RECT 1.035 0.380 1.205 0.710 ;
      RECT 3.415 0.380 3.585 0.710 ;
      RECT 4.365 0.380 4.535 0.710 ;
      RECT 5.225 0.380 5.395 0.710 ;
      RECT 7.185 0.380 7.375 0.710 ;
      RECT 9.790 0.380 9.960 0.710 ;
      RECT 10.650 0.380 10.820 0.710 ;
      RECT 11.600 0.380 11.770 0.710 ;
      RECT 13.980 0.380 14.150 0.710 ;
      RECT 5.780 0.435 5.950 2.950 ;
      RECT 9.235 0.435 9.405 2.950 ;
      RECT 2.860 0.485 3.030 2.950 ;
      RECT 12.155 0.485 12.325 2.950 ;
      RECT 7.705 0.605 7.875 2.950 ;
      RECT 6.970 0.880 7.140 2.145 ;
      RECT 8.045 0.880 8.215 1.605 ;
      RECT 1.680 1.210 1.850 2.145 ;
      RECT 3.630 1.210 3.800 2.145 ;
      RECT 6.540 1.210 6.710 1.605 ;
      RECT 8.475 1.210 8.645 1.745 ;
      RECT 10.005 1.210 10.175 1.605 ;
      RECT 11.385 1.210 11.555 1.605 ;
      RECT 13.335 1.210 13.505 1.605 ;
      RECT 0.390 1.275 0.560 2.450 ;
      RECT 1.250 1.275 1.420 1.750 ;
      RECT 3.200 1.275 3.370 2.450 ;
      RECT 4.580 1.275 4.750 1.750 ;
      RECT 8.895 1.275 9.065 1.750 ;
      RECT 12.495 1.275 12.665 2.120 ;
      RECT 14.195 1.275 14.365 2.120 ;
      RECT 5.010 1.380 5.180 2.145 ;
      RECT 2.100 1.445 2.270 1.750 ;
      RECT 5.440 1.445 5.610 2.120 ;
      RECT 6.120 1.580 6.290 2.145 ;
      RECT 10.435 1.580 10.605 2.145 ;
      RECT 12.915 1.580 13.085 2.145 ;
      RECT 13.765 1.580 13.935 1.750 ;
      RECT 0.820 1.815 0.990 2.145 ;
      RECT 2.520 1.815 2.690 2.145 ;
      RECT 9.575 1.815 9.745 2.145 ;
      RECT 11.815 1.815 11.985 2.450 ;
      RECT 14.625 1.815 14.795 2.450 ;
      RECT 8.475 1.915 8.645 2.145 ;
      RECT 13.765 1.920 13.935 2.145 ;
      RECT 0.155 2.620 0.345 2.950 ;
      RECT 0.605 2.620 0.775 3.245 ;
      RECT 1.035 2.620 1.205 2.950 ;
      RECT 1.465 2.620 1.635 3.245 ;
      RECT 3.415 2.620 3.585 2.950 ;
      RECT 3.845 2.620 4.015 3.245 ;
      RECT 4.365 2.620 4.535 2.950 ;
      RECT 4.795 2.620 4.965 3.245 ;
      RECT 5.225 2.620 5.395 2.950 ;
      RECT 6.755 2.620 6.925 3.245 ;
      RECT 7.185 2.620 7.375 2.950 ;
      RECT 8.260 2.620 8.430 3.245 ;
      RECT 9.790 2.620 9.960 2.950 ;
      RECT 10.220 2.620 10.390 3.245 ;
      RECT 10.650 2.620 10.820 2.950 ;
      RECT 11.170 2.620 11.340 3.245 ;
      RECT 11.600 2.620 11.770 2.950 ;
      RECT 13.550 2.620 13.720 3.245 ;
      RECT 13.980 2.620 14.150 2.950 ;
      RECT 14.410 2.620 14.580 3.245 ;
      RECT 14.840 2.620 15.205 2.950 ;
      RECT 0.000 3.245 15.360 3.415 ;
    LAYER met1 ;
      RECT 0.210 0.440 0.385 0.670 ;
      RECT 0.975 0.440 1.265 0.485 ;
      RECT 3.355 0.440 3.645 0.670 ;
      RECT 4.305 0.440 4.595 0.485 ;
      RECT 5.165 0.440 5.455 0.670 ;
      RECT 7.145 0.440 7.460 0.670 ;
      RECT 9.730 0.440 10.020 0.485 ;
      RECT 10.590 0.440 10.880 0.670 ;
      RECT 11.540 0.440 11.830 0.485 ;
      RECT 13.920 0.440 14.210 0.670 ;
      RECT 14.975 0.440 15.150 0.670 ;
      RECT 0.975 0.485 3.355 0.625 ;
      RECT 4.305 0.485 5.165 0.625 ;
      RECT 9.730 0.485 10.590 0.625 ;
      RECT 11.540 0.485 13.920 0.625 ;
      RECT 0.975 0.625 1.265 0.670 ;
      RECT 4.305 0.625 4.595 0.670 ;
      RECT 9.730 0.625 10.020 0.670 ;
      RECT 11.540 0.625 11.830 0.670 ;
      RECT 7.320 0.670 7.460 1.965 ;
      RECT 2.800 0.810 3.090 0.895 ;
      RECT 12.095 0.810 12.385 1.040 ;
      RECT 6.940 0.820 7.170 1.110 ;
      RECT 7.985 0.850 8.275 0.895 ;
      RECT 2.800 0.895 6.940 1.035 ;
      RECT 7.985 0.895 12.095 1.035 ;
      RECT 2.800 1.035 3.090 1.040 ;
      RECT 7.985 1.035 8.275 1.080 ;
      RECT 1.620 1.180 1.910 1.225 ;
      RECT 3.570 1.180 3.860 1.225 ;
      RECT 4.950 1.180 5.240 1.225 ;
      RECT 6.480 1.180 6.770 1.225 ;
      RECT 8.415 1.180 8.705 1.225 ;
      RECT 9.945 1.180 10.235 1.225 ;
      RECT 11.325 1.180 11.615 1.225 ;
      RECT 13.275 1.180 13.565 1.225 ;
      RECT 1.620 1.365 1.910 1.410 ;
      RECT 3.570 1.365 3.860 1.410 ;
      RECT 4.950 1.365 5.240 1.410 ;
      RECT 6.480 1.365 6.770 1.410 ;
      RECT 8.415 1.365 8.705 1.410 ;
      RECT 9.945 1.365 10.235 1.410 ;
      RECT 11.325 1.365 11.615 1.410 ;
      RECT 13.275 1.365 13.565 1.410 ;
      RECT 1.190 1.550 1.480 1.595 ;
      RECT 2.040 1.550 2.330 1.595 ;
      RECT 4.520 1.550 4.810 1.595 ;
      RECT 6.060 1.550 6.350 1.595 ;
      RECT 8.835 1.550 9.125 1.595 ;
      RECT 10.375 1.550 10.665 1.595 ;
      RECT 12.855 1.550 13.145 1.595 ;
      RECT 13.705 1.550 13.995 1.595 ;
      RECT 1.190 1.735 1.480 1.780 ;
      RECT 2.040 1.735 2.330 1.780 ;
      RECT 4.520 1.735 4.810 1.780 ;
      RECT 6.060 1.735 6.350 1.780 ;
      RECT 8.835 1.735 9.125 1.780 ;
      RECT 10.375 1.735 10.665 1.780 ;
      RECT 12.855 1.735 13.145 1.780 ;
      RECT 13.705 1.735 13.995 1.780 ;
      RECT 0.760 1.920 1.050 1.965 ;
      RECT 2.460 1.920 2.750 1.965 ;
      RECT 5.380 1.920 5.670 1.965 ;
      RECT 9.515 1.920 9.805 1.965 ;
      RECT 12.435 1.920 12.725 1.965 ;
      RECT 14.135 1.920 14.425 2.150 ;
      RECT 7.320 1.965 14.135 2.105 ;
      RECT 0.760 2.105 1.050 2.150 ;
      RECT 2.460 2.105 2.750 2.150 ;
      RECT 5.380 2.105 5.670 2.150 ;
      RECT 7.320 2.105 7.460 2.660 ;
      RECT 9.515 2.105 9.805 2.150 ;
      RECT 12.435 2.105 12.725 2.150 ;
      RECT 0.360 2.220 0.590 2.295 ;
      RECT 14.595 2.220 14.825 2.510 ;
      RECT 3.140 2.250 3.430 2.295 ;
      RECT 11.755 2.250 12.045 2.295 ;
      RECT 5.720 2.290 6.010 2.520 ;
      RECT 9.175 2.290 9.465 2.295 ;
      RECT 0.360 2.295 5.720 2.435 ;
      RECT 9.175 2.295 14.595 2.435 ;
      RECT 0.360 2.435 0.590 2.510 ;
      RECT 3.140 2.435 3.430 2.480 ;
      RECT 9.175 2.435 9.465 2.520 ;
      RECT 11.755 2.435 12.045 2.480 ;
      RECT 0.210 2.660 0.385 2.890 ;
      RECT 0.975 2.660 1.265 2.705 ;
      RECT 3.355 2.660 3.645 2.890 ;
      RECT 4.305 2.660 4.595 2.705 ;
      RECT 5.165 2.660 5.455 2.890 ;
      RECT 7.145 2.660 7.460 2.890 ;
      RECT 9.730 2.660 10.020 2.705 ;
      RECT 10.590 2.660 10.880 2.890 ;
      RECT 11.540 2.660 11.830 2.705 ;
      RECT 13.920 2.660 14.210 2.890 ;
      RECT 14.975 2.660 15.150 2.890 ;
      RECT 0.975 2.705 3.355 2.845 ;
      RECT 4.305 2.705 5.165 2.845 ;
      RECT 9.730 2.705 10.590 2.845 ;
      RECT 11.540 2.705 13.920 2.845 ;
      RECT 0.975 2.845 1.265 2.890 ;
      RECT 4.305 2.845 4.595 2.890 ;
      RECT 9.730 2.845 10.020 2.890 ;
      RECT 11.540 2.845 11.830 2.890 ;
  END
END ocsel__cmp42_1

MACRO ocsel__dfxtp_1
  CLASS CORE ;
  FOREIGN ocsel__dfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.275 0.805 1.605 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.055 0.445 2.245 0.655 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.295 0.390 8.485 0.940 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.640 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.640 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 8.640 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 8.640 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 8.640 0.085 ;
      RECT 0.855 0.085 1.025 0.775 ;
      RECT 3.895 0.085 4.065 0.775 ;
      RECT 6.415 0.085 6.585 0.775 ;
      RECT 7.615 0.085 7.785 1.060 ;
      RECT 0.175 0.445 0.345 2.945 ;
      RECT 1.535 0.445 1.705 2.945 ;
      RECT 2.735 0.445 2.905 2.885 ;
      RECT 4.575 0.445 4.745 2.885 ;
      RECT 5.255 0.445 5.425 2.885 ;
      RECT 7.095 0.445 7.265 2.885 ;
      RECT 3.555 0.470 3.725 1.605 ;
      RECT 6.075 0.470 6.245 1.605 ;
      RECT 2.055 0.655 2.225 2.885 ;
      RECT 1.195 0.840 1.365 1.605 ;
      RECT 2.395 0.840 2.565 1.605 ;
      RECT 5.595 0.840 5.765 1.605 ;
      RECT 8.295 0.940 8.465 2.935 ;
      RECT 3.075 1.210 3.245 1.605 ;
      RECT 4.915 1.210 5.085 1.605 ;
      RECT 4.235 1.275 4.405 1.750 ;
      RECT 6.755 1.275 6.925 1.750 ;
      RECT 7.955 1.275 8.125 1.750 ;
      RECT 7.615 1.925 7.785 3.245 ;
      RECT 2.395 1.950 2.565 2.280 ;
      RECT 3.075 1.950 3.245 2.490 ;
      RECT 4.915 1.950 5.085 2.490 ;
      RECT 5.595 1.950 5.765 2.280 ;
      RECT 0.855 2.275 1.025 3.245 ;
      RECT 3.895 2.555 4.065 3.245 ;
      RECT 6.415 2.555 6.585 3.245 ;
      RECT 0.000 3.245 8.640 3.415 ;
    LAYER met1 ;
      RECT 3.495 0.440 4.805 0.670 ;
      RECT 6.015 0.440 7.325 0.670 ;
      RECT 0.115 0.810 5.825 1.040 ;
      RECT 1.475 1.180 5.145 1.410 ;
      RECT 2.675 1.550 4.465 1.780 ;
      RECT 5.195 1.550 8.185 1.780 ;
      RECT 1.475 1.920 5.825 2.150 ;
      RECT 0.115 2.290 5.145 2.520 ;
  END
END ocsel__dfxtp_1

MACRO ocsel__fa_1
  CLASS CORE ;
  FOREIGN ocsel__fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.760 0.990 1.930 ;
      LAYER met1 ;
        RECT 0.760 1.225 5.910 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.260 1.760 5.605 1.930 ;
      LAYER met1 ;
        RECT 1.180 1.595 6.340 1.735 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.840 1.275 5.125 1.445 ;
      LAYER met1 ;
        RECT 1.860 1.965 6.770 2.105 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.185 0.380 7.525 0.710 ;
      LAYER met1 ;
        RECT 7.470 0.440 7.610 2.890 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.380 0.345 0.710 ;
      LAYER met1 ;
        RECT 0.070 0.440 0.210 2.890 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.680 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 7.680 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 7.680 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 7.680 0.085 ;
      RECT 0.605 0.085 0.775 0.710 ;
      RECT 2.565 0.085 2.735 0.710 ;
      RECT 3.515 0.085 3.685 0.710 ;
      RECT 5.895 0.085 6.065 0.710 ;
      RECT 6.755 0.085 6.925 0.710 ;
      RECT 2.135 0.380 2.305 0.710 ;
      RECT 2.995 0.380 3.165 0.710 ;
      RECT 3.945 0.380 4.115 0.710 ;
      RECT 6.325 0.380 6.495 0.710 ;
      RECT 1.580 0.435 1.750 2.950 ;
      RECT 4.500 0.485 4.670 2.950 ;
      RECT 0.390 0.880 0.560 1.605 ;
      RECT 0.820 1.210 0.990 1.760 ;
      RECT 2.350 1.210 2.520 1.605 ;
      RECT 3.730 1.210 3.900 1.605 ;
      RECT 5.680 1.210 5.850 1.605 ;
      RECT 1.240 1.275 1.410 1.750 ;
      RECT 6.540 1.275 6.710 2.120 ;
      RECT 4.840 1.445 5.010 2.120 ;
      RECT 2.780 1.580 2.950 2.145 ;
      RECT 5.260 1.580 5.430 1.760 ;
      RECT 6.110 1.580 6.280 2.145 ;
      RECT 1.920 1.815 2.090 2.145 ;
      RECT 4.160 1.815 4.330 2.450 ;
      RECT 6.970 1.815 7.140 2.450 ;
      RECT 0.820 1.930 0.990 2.145 ;
      RECT 5.260 1.930 5.430 2.145 ;
      RECT 0.155 2.620 0.345 2.950 ;
      RECT 0.605 2.620 0.775 3.245 ;
      RECT 2.135 2.620 2.305 2.950 ;
      RECT 2.565 2.620 2.735 3.245 ;
      RECT 2.995 2.620 3.165 2.950 ;
      RECT 3.515 2.620 3.685 3.245 ;
      RECT 3.945 2.620 4.115 2.950 ;
      RECT 5.895 2.620 6.065 3.245 ;
      RECT 6.325 2.620 6.495 2.950 ;
      RECT 6.755 2.620 6.925 3.245 ;
      RECT 7.185 2.620 7.525 2.950 ;
      RECT 0.000 3.245 7.680 3.415 ;
    LAYER met1 ;
      RECT 0.210 0.440 0.385 0.670 ;
      RECT 2.075 0.440 2.365 0.485 ;
      RECT 2.935 0.440 3.225 0.670 ;
      RECT 3.885 0.440 4.175 0.485 ;
      RECT 6.265 0.440 6.555 0.670 ;
      RECT 7.295 0.440 7.470 0.670 ;
      RECT 2.075 0.485 2.935 0.625 ;
      RECT 3.885 0.485 6.265 0.625 ;
      RECT 2.075 0.625 2.365 0.670 ;
      RECT 3.885 0.625 4.175 0.670 ;
      RECT 4.440 0.810 4.730 1.040 ;
      RECT 0.360 0.820 0.590 0.895 ;
      RECT 0.360 0.895 4.440 1.035 ;
      RECT 0.360 1.035 0.590 1.110 ;
      RECT 0.760 1.180 1.050 1.225 ;
      RECT 2.290 1.180 2.580 1.225 ;
      RECT 3.670 1.180 3.960 1.225 ;
      RECT 5.620 1.180 5.910 1.225 ;
      RECT 0.760 1.365 1.050 1.410 ;
      RECT 2.290 1.365 2.580 1.410 ;
      RECT 3.670 1.365 3.960 1.410 ;
      RECT 5.620 1.365 5.910 1.410 ;
      RECT 1.180 1.550 1.470 1.595 ;
      RECT 2.720 1.550 3.010 1.595 ;
      RECT 5.200 1.550 5.490 1.595 ;
      RECT 6.050 1.550 6.340 1.595 ;
      RECT 1.180 1.735 1.470 1.780 ;
      RECT 2.720 1.735 3.010 1.780 ;
      RECT 5.200 1.735 5.490 1.780 ;
      RECT 6.050 1.735 6.340 1.780 ;
      RECT 1.860 1.920 2.150 1.965 ;
      RECT 4.780 1.920 5.070 1.965 ;
      RECT 6.480 1.920 6.770 1.965 ;
      RECT 1.860 2.105 2.150 2.150 ;
      RECT 4.780 2.105 5.070 2.150 ;
      RECT 6.480 2.105 6.770 2.150 ;
      RECT 6.940 2.220 7.170 2.510 ;
      RECT 4.100 2.250 4.390 2.295 ;
      RECT 1.520 2.290 1.810 2.295 ;
      RECT 1.520 2.295 6.940 2.435 ;
      RECT 1.520 2.435 1.810 2.520 ;
      RECT 4.100 2.435 4.390 2.480 ;
      RECT 0.210 2.660 0.385 2.890 ;
      RECT 2.075 2.660 2.365 2.705 ;
      RECT 2.935 2.660 3.225 2.890 ;
      RECT 3.885 2.660 4.175 2.705 ;
      RECT 6.265 2.660 6.555 2.890 ;
      RECT 7.295 2.660 7.470 2.890 ;
      RECT 2.075 2.705 2.935 2.845 ;
      RECT 3.885 2.705 6.265 2.845 ;
      RECT 2.075 2.845 2.365 2.890 ;
      RECT 3.885 2.845 4.175 2.890 ;
  END
END ocsel__fa_1

MACRO ocsel__fill_1
  CLASS CORE SPACER ;
  FOREIGN ocsel__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 0.480 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END ocsel__fill_1

MACRO ocsel__fill_2
  CLASS CORE SPACER ;
  FOREIGN ocsel__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 0.960 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END ocsel__fill_2

MACRO ocsel__fill_4
  CLASS CORE SPACER ;
  FOREIGN ocsel__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 1.920 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END ocsel__fill_4

MACRO ocsel__fill_8
  CLASS CORE SPACER ;
  FOREIGN ocsel__fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 3.840 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.000 3.245 3.840 3.415 ;
  END
END ocsel__fill_8

MACRO ocsel__ha_1
  CLASS CORE ;
  FOREIGN ocsel__ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.300 1.275 3.685 1.605 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.195 1.275 4.645 1.605 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.795 0.385 1.965 2.935 ;
        RECT 1.965 1.275 2.245 1.605 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.385 0.805 2.790 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 4.800 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.800 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.800 0.085 ;
      RECT 0.175 0.085 0.345 1.055 ;
      RECT 1.035 0.085 1.205 1.055 ;
      RECT 3.300 0.085 3.470 0.825 ;
      RECT 4.285 0.085 4.455 0.825 ;
      RECT 2.315 0.495 3.040 0.825 ;
      RECT 3.855 0.495 4.025 2.175 ;
      RECT 2.870 0.825 3.040 2.845 ;
      RECT 1.455 1.210 1.625 1.605 ;
      RECT 0.265 1.275 0.435 2.120 ;
      RECT 0.975 1.275 1.145 1.750 ;
      RECT 2.530 1.275 2.700 1.750 ;
      RECT 4.195 1.605 4.645 1.750 ;
      RECT 1.035 1.925 1.205 3.245 ;
      RECT 2.315 2.175 2.485 3.245 ;
      RECT 3.300 2.175 3.470 3.245 ;
      RECT 3.855 2.175 4.285 2.345 ;
      RECT 4.285 2.175 4.455 2.845 ;
      RECT 0.175 2.620 0.345 2.950 ;
      RECT 0.345 2.620 0.605 2.790 ;
      RECT 0.000 3.245 4.800 3.415 ;
    LAYER met1 ;
      RECT 1.395 1.180 3.100 1.410 ;
      RECT 0.915 1.550 2.025 1.780 ;
      RECT 2.470 1.550 4.565 1.780 ;
      RECT 0.205 1.920 4.085 2.150 ;
  END
END ocsel__ha_1

MACRO ocsel__inv_1
  CLASS CORE ;
  FOREIGN ocsel__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.715 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 0.960 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.275 0.805 1.715 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.175 0.085 0.345 1.105 ;
      RECT 0.605 0.435 0.805 1.275 ;
      RECT 0.605 1.715 0.805 2.895 ;
      RECT 0.175 1.885 0.345 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END ocsel__inv_1

MACRO ocsel__inv_2
  CLASS CORE ;
  FOREIGN ocsel__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.715 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 1.440 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.275 0.805 1.715 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.205 0.085 0.375 1.105 ;
      RECT 1.065 0.085 1.235 1.105 ;
      RECT 0.635 0.435 0.805 1.275 ;
      RECT 0.635 1.715 0.805 2.895 ;
      RECT 0.205 1.885 0.375 3.245 ;
      RECT 1.065 1.885 1.235 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
  END
END ocsel__inv_2

MACRO ocsel__inv_4
  CLASS CORE ;
  FOREIGN ocsel__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 2.400 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.275 0.805 1.605 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.175 0.085 0.345 1.105 ;
      RECT 1.035 0.085 1.205 1.105 ;
      RECT 1.895 0.085 2.065 1.105 ;
      RECT 0.605 0.435 0.775 1.275 ;
      RECT 1.465 0.435 1.635 2.895 ;
      RECT 0.805 1.275 1.465 1.605 ;
      RECT 0.605 1.605 0.775 2.895 ;
      RECT 0.175 1.885 0.345 3.245 ;
      RECT 1.035 1.885 1.205 3.245 ;
      RECT 1.895 1.885 2.065 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
  END
END ocsel__inv_4

MACRO ocsel__lsdlinvk_1
  CLASS CORE ;
  FOREIGN ocsel__lsdlinvk_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.935 1.275 3.205 1.605 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.500 1.870 3.685 2.200 ;
    END
  END CLK
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.435 0.345 2.895 ;
        RECT 0.155 1.275 0.175 1.605 ;
    END
  END Q_N
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.595 5.760 1.735 ;
    END
  END VBIAS
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.760 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 5.760 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.760 0.085 ;
      RECT 0.855 0.085 1.025 1.055 ;
      RECT 3.740 0.085 3.910 0.775 ;
      RECT 1.435 0.380 1.605 0.710 ;
      RECT 2.595 0.385 2.765 1.335 ;
      RECT 5.000 0.385 5.170 2.895 ;
      RECT 4.420 0.445 4.590 0.775 ;
      RECT 4.080 0.840 4.250 1.605 ;
      RECT 1.435 1.165 1.605 2.885 ;
      RECT 4.660 1.165 4.830 1.605 ;
      RECT 0.515 1.275 0.685 2.860 ;
      RECT 1.095 1.275 1.265 2.120 ;
      RECT 1.775 1.275 1.945 1.750 ;
      RECT 2.255 1.275 2.425 2.860 ;
      RECT 2.595 2.175 2.765 3.245 ;
      RECT 0.855 2.555 1.025 3.245 ;
      RECT 3.210 2.555 3.380 2.885 ;
      RECT 4.420 2.555 4.590 3.245 ;
      RECT 0.000 3.245 5.760 3.415 ;
    LAYER met1 ;
      RECT 1.375 0.440 1.665 0.485 ;
      RECT 4.360 0.440 4.650 0.670 ;
      RECT 1.375 0.485 4.360 0.625 ;
      RECT 1.375 0.625 1.665 0.670 ;
      RECT 0.115 0.810 0.405 0.855 ;
      RECT 4.020 0.810 4.310 1.040 ;
      RECT 0.115 0.855 4.020 0.995 ;
      RECT 0.115 0.995 0.405 1.040 ;
      RECT 1.375 1.135 1.665 1.180 ;
      RECT 2.535 1.135 2.825 1.180 ;
      RECT 4.600 1.135 4.890 1.365 ;
      RECT 1.375 1.180 4.600 1.320 ;
      RECT 1.375 1.320 1.665 1.365 ;
      RECT 2.535 1.320 2.825 1.365 ;
      RECT 1.700 1.535 2.020 1.795 ;
      RECT 1.035 1.920 1.325 1.965 ;
      RECT 3.440 1.920 3.730 2.150 ;
      RECT 1.035 1.965 3.440 2.105 ;
      RECT 1.035 2.105 1.325 2.150 ;
      RECT 0.455 2.660 0.745 2.705 ;
      RECT 2.195 2.660 2.485 2.705 ;
      RECT 3.150 2.660 3.440 2.705 ;
      RECT 4.940 2.660 5.230 2.890 ;
      RECT 0.455 2.705 4.940 2.845 ;
      RECT 0.455 2.845 0.745 2.890 ;
      RECT 2.195 2.845 2.485 2.890 ;
      RECT 3.150 2.845 3.440 2.890 ;
    LAYER met2 ;
      RECT 1.700 1.535 2.020 1.595 ;
      RECT 1.700 1.735 2.020 1.795 ;
  END
END ocsel__lsdlinvk_1

MACRO ocsel__lsdlinvm_1
  CLASS CORE ;
  FOREIGN ocsel__lsdlinvm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 1.275 3.205 1.605 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.375 1.870 3.685 2.200 ;
    END
  END CLK
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.435 0.345 2.895 ;
        RECT 0.155 1.275 0.175 1.605 ;
    END
  END Q_N
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.595 5.280 1.735 ;
    END
  END VBIAS
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 5.280 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.280 0.085 ;
      RECT 0.855 0.085 1.025 1.055 ;
      RECT 1.955 0.085 2.125 0.765 ;
      RECT 3.615 0.085 3.785 0.775 ;
      RECT 1.435 0.380 1.605 0.710 ;
      RECT 2.470 0.385 2.640 1.335 ;
      RECT 4.875 0.385 5.045 2.895 ;
      RECT 4.295 0.445 4.465 0.775 ;
      RECT 3.955 0.840 4.125 1.605 ;
      RECT 1.435 1.165 1.605 2.885 ;
      RECT 4.535 1.165 4.705 1.605 ;
      RECT 0.515 1.275 0.685 2.860 ;
      RECT 1.095 1.275 1.265 2.120 ;
      RECT 2.130 1.275 2.300 1.750 ;
      RECT 2.470 1.885 2.640 3.245 ;
      RECT 0.855 2.555 1.025 3.245 ;
      RECT 3.085 2.555 3.255 2.885 ;
      RECT 4.295 2.555 4.465 3.245 ;
      RECT 0.000 3.245 5.280 3.415 ;
    LAYER met1 ;
      RECT 1.375 0.440 1.665 0.485 ;
      RECT 4.235 0.440 4.525 0.670 ;
      RECT 1.375 0.485 4.235 0.625 ;
      RECT 1.375 0.625 1.665 0.670 ;
      RECT 0.115 0.810 0.405 0.855 ;
      RECT 3.895 0.810 4.185 1.040 ;
      RECT 0.115 0.855 3.895 0.995 ;
      RECT 0.115 0.995 0.405 1.040 ;
      RECT 1.375 1.135 1.665 1.180 ;
      RECT 2.410 1.135 2.700 1.180 ;
      RECT 4.475 1.135 4.765 1.365 ;
      RECT 1.375 1.180 4.475 1.320 ;
      RECT 1.375 1.320 1.665 1.365 ;
      RECT 2.410 1.320 2.700 1.365 ;
      RECT 2.055 1.535 2.375 1.795 ;
      RECT 1.035 1.920 1.325 1.965 ;
      RECT 3.315 1.920 3.605 2.150 ;
      RECT 1.035 1.965 3.315 2.105 ;
      RECT 1.035 2.105 1.325 2.150 ;
      RECT 0.455 2.660 0.745 2.705 ;
      RECT 3.025 2.660 3.315 2.705 ;
      RECT 4.815 2.660 5.105 2.890 ;
      RECT 0.455 2.705 4.815 2.845 ;
      RECT 0.455 2.845 0.745 2.890 ;
      RECT 3.025 2.845 3.315 2.890 ;
    LAYER met2 ;
      RECT 2.055 1.535 2.375 1.595 ;
      RECT 2.055 1.735 2.375 1.795 ;
  END
END ocsel__lsdlinvm_1

MACRO ocsel__lsdlnand2m_1
  CLASS CORE ;
  FOREIGN ocsel__lsdlnand2m_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 1.870 3.205 2.040 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.290 1.350 3.685 1.680 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.855 1.870 4.165 2.200 ;
    END
  END CLK
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.435 0.345 2.895 ;
        RECT 0.155 1.275 0.175 1.605 ;
    END
  END Q_N
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.595 5.760 1.735 ;
    END
  END VBIAS
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.760 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 5.760 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.760 0.085 ;
      RECT 0.855 0.085 1.025 1.055 ;
      RECT 1.955 0.085 2.125 0.765 ;
      RECT 4.095 0.085 4.265 0.775 ;
      RECT 1.435 0.380 1.605 0.710 ;
      RECT 5.355 0.385 5.525 2.895 ;
      RECT 4.775 0.445 4.945 0.775 ;
      RECT 2.470 0.485 2.640 1.335 ;
      RECT 4.435 0.840 4.605 1.605 ;
      RECT 1.435 1.165 1.605 2.885 ;
      RECT 5.015 1.165 5.185 1.605 ;
      RECT 0.515 1.275 0.685 2.860 ;
      RECT 1.095 1.275 1.265 2.120 ;
      RECT 2.130 1.300 2.300 1.750 ;
      RECT 2.810 1.350 2.980 1.870 ;
      RECT 2.470 1.885 2.640 3.245 ;
      RECT 0.855 2.555 1.025 3.245 ;
      RECT 3.565 2.555 3.735 2.885 ;
      RECT 4.775 2.555 4.945 3.245 ;
      RECT 0.000 3.245 5.760 3.415 ;
    LAYER met1 ;
      RECT 1.375 0.440 1.665 0.485 ;
      RECT 4.715 0.440 5.005 0.670 ;
      RECT 1.375 0.485 4.715 0.625 ;
      RECT 1.375 0.625 1.665 0.670 ;
      RECT 0.115 0.810 0.405 0.855 ;
      RECT 4.375 0.810 4.665 1.040 ;
      RECT 0.115 0.855 4.375 0.995 ;
      RECT 0.115 0.995 0.405 1.040 ;
      RECT 1.375 1.135 1.665 1.180 ;
      RECT 2.410 1.135 2.700 1.180 ;
      RECT 4.955 1.135 5.245 1.365 ;
      RECT 1.375 1.180 4.955 1.320 ;
      RECT 1.375 1.320 1.665 1.365 ;
      RECT 2.410 1.320 2.700 1.365 ;
      RECT 2.055 1.535 2.375 1.795 ;
      RECT 1.035 1.920 1.325 1.965 ;
      RECT 3.795 1.920 4.085 2.150 ;
      RECT 1.035 1.965 3.795 2.105 ;
      RECT 1.035 2.105 1.325 2.150 ;
      RECT 0.455 2.660 0.745 2.705 ;
      RECT 3.505 2.660 3.795 2.705 ;
      RECT 5.295 2.660 5.585 2.890 ;
      RECT 0.455 2.705 5.295 2.845 ;
      RECT 0.455 2.845 0.745 2.890 ;
      RECT 3.505 2.845 3.795 2.890 ;
    LAYER met2 ;
      RECT 2.055 1.535 2.375 1.595 ;
      RECT 2.055 1.735 2.375 1.795 ;
  END
END ocsel__lsdlnand2m_1

MACRO ocsel__nand2_1
  CLASS CORE ;
  FOREIGN ocsel__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.275 1.285 1.605 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 1.440 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.275 0.805 1.605 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.175 0.085 0.345 1.105 ;
      RECT 1.035 0.435 1.205 1.105 ;
      RECT 0.605 0.685 0.775 1.275 ;
      RECT 0.605 1.605 0.775 2.935 ;
      RECT 0.175 1.925 0.345 3.245 ;
      RECT 1.035 1.925 1.205 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
    LAYER met1 ;
      RECT 0.545 0.655 1.265 0.885 ;
  END
END ocsel__nand2_1

MACRO ocsel__nor2_1
  CLASS CORE ;
  FOREIGN ocsel__nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.275 0.325 1.605 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.275 1.765 1.605 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 1.920 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.275 1.285 1.605 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.605 0.085 0.775 1.055 ;
      RECT 0.175 0.385 0.345 1.055 ;
      RECT 1.035 0.385 1.205 1.275 ;
      RECT 1.035 1.605 1.205 2.935 ;
      RECT 0.175 1.925 0.345 3.245 ;
      RECT 0.000 3.245 1.920 3.415 ;
    LAYER met1 ;
      RECT 0.115 0.605 1.265 0.835 ;
  END
END ocsel__nor2_1

MACRO ocsel__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN ocsel__tapvpwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.155 0.085 0.325 0.995 ;
      RECT 0.155 2.000 0.325 3.245 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END ocsel__tapvpwrvgnd_1

MACRO ocsel__tiehi_1
  CLASS CORE ;
  FOREIGN ocsel__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.555 0.805 2.885 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 0.960 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.175 0.085 0.345 0.775 ;
      RECT 0.605 0.445 0.775 1.605 ;
      RECT 0.175 2.555 0.345 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END ocsel__tiehi_1

MACRO ocsel__tielo_1
  CLASS CORE ;
  FOREIGN ocsel__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ocsel_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.445 0.805 0.775 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.665 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.665 0.960 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.175 0.085 0.345 0.775 ;
      RECT 0.605 1.275 0.775 2.885 ;
      RECT 0.175 2.555 0.345 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END ocsel__tielo_1

END LIBRARY
