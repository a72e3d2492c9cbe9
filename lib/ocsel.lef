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
