VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE splab130_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END splab130_dbl

MACRO splab130__buf_2
  CLASS CORE ;
  FOREIGN splab130__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.080 0.485 1.250 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 1.840 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 1.075 0.255 1.245 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 1.495 2.425 1.665 2.635 ;
        RECT 1.415 1.545 1.745 2.425 ;
        RECT 0.655 1.445 0.825 2.635 ;
        RECT 0.235 1.445 0.405 2.465 ;
        RECT 1.415 1.000 1.585 1.330 ;
        RECT 1.415 0.300 1.745 0.830 ;
        RECT 0.655 0.085 0.825 0.930 ;
        RECT 1.495 0.085 1.665 0.300 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.155 0.280 0.485 0.850 ;
      LAYER met1 ;
        RECT 0.175 1.435 1.615 1.665 ;
        RECT 1.385 0.880 1.615 1.435 ;
        RECT 0.175 0.650 1.615 0.880 ;
  END
END splab130__buf_2

MACRO splab130__conb_1
  CLASS CORE ;
  FOREIGN splab130__conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260000 ;
    PORT
      LAYER li1 ;
        RECT 1.025 1.500 1.195 2.465 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.169000 ;
    PORT
      LAYER li1 ;
        RECT 0.105 0.300 0.435 0.830 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 1.380 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.605 1.445 0.775 2.635 ;
        RECT 0.185 1.250 0.355 2.465 ;
        RECT 0.155 1.080 0.485 1.250 ;
        RECT 0.945 1.000 1.275 1.330 ;
        RECT 1.025 0.830 1.195 1.000 ;
        RECT 0.945 0.300 1.275 0.830 ;
        RECT 0.605 0.085 0.775 0.930 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END splab130__conb_1

MACRO splab130__fill_1
  CLASS CORE SPACER ;
  FOREIGN splab130__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 0.460 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END splab130__fill_1

MACRO splab130__fill_2
  CLASS CORE SPACER ;
  FOREIGN splab130__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 0.920 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
END splab130__fill_2

MACRO splab130__inv_1
  CLASS CORE ;
  FOREIGN splab130__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.080 0.645 1.250 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 1.380 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.850 0.985 2.465 ;
        RECT 0.735 0.280 1.065 0.850 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.395 1.445 0.565 2.635 ;
        RECT 0.395 0.085 0.565 0.910 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END splab130__inv_1

MACRO splab130__inv_2
  CLASS CORE ;
  FOREIGN splab130__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.000 0.405 1.330 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 1.380 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.185 2.425 0.355 2.635 ;
        RECT 0.105 1.545 0.435 2.425 ;
        RECT 1.025 1.465 1.195 2.635 ;
        RECT 0.105 0.300 0.435 0.830 ;
        RECT 0.185 0.085 0.355 0.300 ;
        RECT 1.025 0.085 1.195 0.910 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
END splab130__inv_2

MACRO splab130__tap
  CLASS CORE WELLTAP ;
  FOREIGN splab130__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.040 1.270 0.500 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 2.030 0.315 2.635 ;
        RECT 0.145 0.085 0.315 0.685 ;
        RECT 0.000 -0.085 0.460 0.085 ;
  END
END splab130__tap

MACRO splab130__mux2_1
  CLASS CORE ;
  FOREIGN splab130__mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.175 0.310 1.345 2.410 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 2.015 0.310 2.185 2.410 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.580 0.405 1.910 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 4.140 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.643500 ;
    PORT
      LAYER li1 ;
        RECT 3.790 0.255 3.960 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 4.140 2.805 ;
        RECT 3.240 2.445 3.410 2.635 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 3.160 1.565 3.490 2.445 ;
        RECT 2.820 1.290 2.990 2.465 ;
        RECT 3.450 1.290 3.620 1.370 ;
        RECT 2.820 1.120 3.620 1.290 ;
        RECT 3.450 1.040 3.620 1.120 ;
        RECT 2.820 0.255 2.990 1.120 ;
        RECT 0.615 1.095 0.785 2.410 ;
        RECT 0.615 0.765 0.995 1.095 ;
        RECT 0.615 0.310 0.785 0.765 ;
        RECT 1.595 0.310 1.765 2.410 ;
        RECT 2.355 1.580 2.525 1.910 ;
        RECT 2.355 0.765 2.525 1.095 ;
        RECT 3.160 0.275 3.490 0.870 ;
        RECT 0.195 0.085 0.365 0.610 ;
        RECT 3.240 0.085 3.410 0.275 ;
        RECT 0.000 -0.085 4.140 0.085 ;
      LAYER met1 ;
        RECT 0.555 1.630 2.585 1.860 ;
        RECT 1.535 0.815 2.585 1.045 ;
  END
END splab130__mux2_1

MACRO splab130__mux2i_1
  CLASS CORE ;
  FOREIGN splab130__mux2i_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.175 0.310 1.345 2.410 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 2.015 0.310 2.185 2.410 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.580 0.405 1.910 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 3.680 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 2.820 0.845 2.990 2.465 ;
        RECT 2.740 0.275 3.070 0.845 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 3.240 1.445 3.410 2.635 ;
        RECT 1.595 0.310 1.765 2.410 ;
        RECT 0.615 1.095 0.785 2.410 ;
        RECT 0.615 0.765 0.995 1.095 ;
        RECT 0.615 0.310 0.785 0.765 ;
        RECT 2.355 1.580 2.525 1.910 ;
        RECT 2.355 0.765 2.525 1.095 ;
        RECT 0.195 0.085 0.365 0.610 ;
        RECT 3.240 0.085 3.410 0.925 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.555 1.630 2.585 1.860 ;
        RECT 1.535 0.815 2.585 1.045 ;
  END
END splab130__mux2i_1

MACRO splab130__gdi_f1
  CLASS CORE ;
  FOREIGN splab130__gdi_f1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.166500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.580 0.405 1.910 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.193200 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.255 0.365 1.410 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 2.300 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.528000 ;
    PORT
      LAYER li1 ;
        RECT 1.290 0.845 1.460 2.465 ;
        RECT 1.210 0.275 1.540 0.845 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 1.790 2.445 1.960 2.635 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 1.710 1.525 2.040 2.445 ;
        RECT 0.615 1.365 0.785 2.410 ;
        RECT 0.615 1.035 0.995 1.365 ;
        RECT 0.615 0.255 0.785 1.035 ;
        RECT 1.710 0.275 2.040 0.845 ;
        RECT 1.790 0.085 1.960 0.275 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END splab130__gdi_f1

MACRO splab130__gdi_f2
  CLASS CORE ;
  FOREIGN splab130__gdi_f2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.166500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.580 0.405 1.910 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.193200 ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.255 0.365 1.410 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 2.760 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.676500 ;
    PORT
      LAYER li1 ;
        RECT 2.340 0.845 2.510 2.465 ;
        RECT 2.260 0.275 2.590 0.845 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 1.790 2.445 1.960 2.635 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 1.710 1.525 2.040 2.445 ;
        RECT 1.290 1.250 1.460 2.465 ;
        RECT 2.000 1.250 2.170 1.330 ;
        RECT 1.290 1.080 2.170 1.250 ;
        RECT 2.000 1.000 2.170 1.080 ;
        RECT 1.290 0.845 1.460 1.080 ;
        RECT 1.210 0.275 1.540 0.845 ;
        RECT 0.615 1.365 0.785 2.410 ;
        RECT 0.615 1.035 0.995 1.365 ;
        RECT 0.615 0.255 0.785 1.035 ;
        RECT 1.710 0.275 2.040 0.830 ;
        RECT 1.790 0.085 1.960 0.275 ;
        RECT 0.000 -0.085 2.760 0.085 ;
  END
END splab130__gdi_f2

MACRO splab130__gdi_and2_1
  CLASS CORE ;
  FOREIGN splab130__gdi_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.166500 ;
    PORT
      LAYER li1 ;
        RECT 1.895 1.580 2.065 1.910 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.232500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.075 0.815 1.245 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 2.300 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.403000 ;
    PORT
      LAYER li1 ;
        RECT 1.015 1.705 1.185 2.465 ;
        RECT 0.985 1.535 1.185 1.705 ;
        RECT 0.985 0.865 1.155 1.535 ;
        RECT 0.985 0.825 1.185 0.865 ;
        RECT 0.935 0.295 1.265 0.825 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 1.955 2.360 2.125 2.635 ;
        RECT 1.875 2.190 2.205 2.360 ;
        RECT 0.595 1.545 0.765 2.635 ;
        RECT 0.175 1.415 0.345 2.465 ;
        RECT 1.535 1.365 1.705 2.420 ;
        RECT 1.325 1.035 1.705 1.365 ;
        RECT 1.535 0.255 1.705 1.035 ;
        RECT 1.955 0.255 2.125 0.945 ;
        RECT 0.595 0.085 0.765 0.905 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.095 0.295 0.425 0.825 ;
      LAYER met1 ;
        RECT 0.145 0.625 0.375 2.325 ;
        RECT 0.115 0.395 2.185 0.625 ;
  END
END splab130__gdi_and2_1

MACRO splab130__gdi_or2_1
  CLASS CORE ;
  FOREIGN splab130__gdi_or2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.238500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.035 0.405 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.193200 ;
    PORT
      LAYER li1 ;
        RECT 1.135 0.255 1.305 1.410 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 3.680 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.676500 ;
    PORT
      LAYER li1 ;
        RECT 3.280 0.845 3.450 2.465 ;
        RECT 3.200 0.275 3.530 0.845 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 2.730 2.445 2.900 2.635 ;
        RECT 0.175 2.425 0.345 2.635 ;
        RECT 1.135 2.360 1.305 2.635 ;
        RECT 1.055 2.190 1.385 2.360 ;
        RECT 0.095 1.645 0.425 2.425 ;
        RECT 2.650 1.525 2.980 2.445 ;
        RECT 2.230 1.250 2.400 2.465 ;
        RECT 2.940 1.250 3.110 1.330 ;
        RECT 2.230 1.080 3.110 1.250 ;
        RECT 2.940 1.000 3.110 1.080 ;
        RECT 2.230 0.845 2.400 1.080 ;
        RECT 2.150 0.275 2.480 0.845 ;
        RECT 0.595 1.910 0.765 2.465 ;
        RECT 0.595 1.580 1.305 1.910 ;
        RECT 0.595 0.255 0.765 1.580 ;
        RECT 1.555 1.365 1.725 2.410 ;
        RECT 1.555 1.035 1.935 1.365 ;
        RECT 1.555 0.255 1.725 1.035 ;
        RECT 0.095 0.295 0.425 0.865 ;
        RECT 2.650 0.275 2.980 0.830 ;
        RECT 0.175 0.085 0.345 0.295 ;
        RECT 2.730 0.085 2.900 0.275 ;
        RECT 0.000 -0.085 3.680 0.085 ;
  END
END splab130__gdi_or2_1

MACRO splab130__gdi_mux2_1
  CLASS CORE ;
  FOREIGN splab130__gdi_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.224000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.215 4.915 1.910 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.117600 ;
    PORT
      LAYER li1 ;
        RECT 0.615 0.765 0.785 1.415 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.366000 ;
    PORT
      LAYER li1 ;
        RECT 3.555 1.450 3.725 1.530 ;
        RECT 3.555 1.280 4.155 1.450 ;
        RECT 3.555 1.200 3.725 1.280 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 6.440 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.341600 ;
    PORT
      LAYER li1 ;
        RECT 5.725 0.300 5.895 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 2.365 2.445 2.535 2.635 ;
        RECT 5.305 2.425 5.475 2.635 ;
        RECT 0.615 2.360 0.785 2.635 ;
        RECT 4.745 2.360 4.915 2.635 ;
        RECT 0.535 2.190 0.865 2.360 ;
        RECT 4.665 2.190 4.995 2.360 ;
        RECT 5.225 1.745 5.555 2.425 ;
        RECT 2.285 1.725 2.615 2.445 ;
        RECT 1.595 1.015 1.765 2.465 ;
        RECT 2.750 1.015 2.920 1.095 ;
        RECT 1.595 0.845 2.920 1.015 ;
        RECT 2.750 0.765 2.920 0.845 ;
        RECT 1.595 0.300 1.765 0.845 ;
        RECT 1.980 1.450 2.150 1.530 ;
        RECT 3.135 1.450 3.305 2.465 ;
        RECT 1.980 1.280 3.305 1.450 ;
        RECT 1.980 1.200 2.150 1.280 ;
        RECT 3.135 0.300 3.305 1.280 ;
        RECT 3.475 2.255 4.495 2.425 ;
        RECT 3.475 1.745 3.805 2.255 ;
        RECT 4.325 0.300 4.495 2.255 ;
        RECT 1.095 1.745 1.425 2.425 ;
        RECT 1.175 1.700 1.345 1.745 ;
        RECT 0.195 0.300 0.365 2.420 ;
        RECT 1.175 1.200 1.345 1.530 ;
        RECT 5.305 0.765 5.475 1.095 ;
        RECT 1.175 0.530 1.345 1.015 ;
        RECT 1.095 0.360 1.425 0.530 ;
        RECT 3.555 0.530 3.725 0.595 ;
        RECT 3.475 0.360 3.805 0.530 ;
        RECT 0.535 0.360 0.865 0.530 ;
        RECT 2.285 0.360 2.615 0.530 ;
        RECT 4.665 0.360 4.995 0.530 ;
        RECT 5.225 0.360 5.555 0.530 ;
        RECT 0.615 0.085 0.785 0.360 ;
        RECT 2.365 0.085 2.535 0.360 ;
        RECT 4.745 0.085 4.915 0.360 ;
        RECT 5.305 0.085 5.475 0.360 ;
        RECT 0.000 -0.085 6.440 0.085 ;
      LAYER met1 ;
        RECT 1.115 1.670 4.975 1.900 ;
        RECT 1.115 1.250 3.785 1.480 ;
        RECT 0.555 0.815 1.405 1.045 ;
        RECT 3.075 0.815 5.535 1.045 ;
        RECT 0.135 0.395 3.785 0.625 ;
  END
END splab130__gdi_mux2_1

MACRO splab130__xnor2_1
  CLASS CORE ;
  FOREIGN splab130__xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER li1 ;
        RECT 2.635 1.660 2.805 2.420 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.218400 ;
    PORT
      LAYER li1 ;
        RECT 1.795 0.300 1.965 2.420 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 3.220 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.327600 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.300 0.345 2.420 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.725 2.140 0.895 2.635 ;
        RECT 1.275 1.140 1.445 2.420 ;
        RECT 1.275 0.810 1.525 1.140 ;
        RECT 1.275 0.300 1.445 0.810 ;
        RECT 2.215 0.310 2.385 2.410 ;
        RECT 0.935 1.580 1.105 1.910 ;
        RECT 2.555 1.275 2.885 1.445 ;
        RECT 0.515 0.810 0.685 1.140 ;
        RECT 2.635 0.300 2.805 0.630 ;
        RECT 0.725 0.085 0.895 0.585 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 0.875 1.630 2.865 1.860 ;
        RECT 1.735 1.245 2.865 1.475 ;
        RECT 0.455 0.860 2.445 1.090 ;
        RECT 1.215 0.395 2.865 0.625 ;
  END
END splab130__xnor2_1

MACRO splab130__xor2_1
  CLASS CORE ;
  FOREIGN splab130__xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER li1 ;
        RECT 2.635 0.300 2.805 1.060 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.218400 ;
    PORT
      LAYER li1 ;
        RECT 1.795 0.300 1.965 2.420 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 3.220 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.327600 ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.300 0.345 2.420 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.725 2.135 0.895 2.635 ;
        RECT 1.275 1.910 1.445 2.420 ;
        RECT 1.275 1.580 1.525 1.910 ;
        RECT 1.275 0.300 1.445 1.580 ;
        RECT 2.635 2.090 2.805 2.420 ;
        RECT 2.215 0.310 2.385 2.410 ;
        RECT 0.515 1.580 0.685 1.910 ;
        RECT 2.555 1.275 2.885 1.445 ;
        RECT 0.935 0.810 1.105 1.140 ;
        RECT 0.725 0.085 0.895 0.580 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 1.215 2.095 2.865 2.325 ;
        RECT 0.455 1.630 2.445 1.860 ;
        RECT 1.735 1.245 2.865 1.475 ;
        RECT 0.875 0.860 2.865 1.090 ;
  END
END splab130__xor2_1

MACRO splab130__mux4_1
  CLASS CORE ;
  FOREIGN splab130__mux4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE splab130_dbl ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.175 0.310 1.345 2.410 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 2.015 0.310 2.185 2.410 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.175 3.030 1.345 5.130 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 2.015 3.030 2.185 5.130 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.580 0.405 1.910 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.845 1.580 3.165 1.910 ;
    END
  END S1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 4.170 5.520 5.440 ;
        RECT 0.000 0.000 5.520 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 5.520 4.170 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.643500 ;
    PORT
      LAYER li1 ;
        RECT 3.790 2.975 3.960 5.185 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 3.240 5.165 3.410 5.355 ;
        RECT 3.160 4.570 3.490 5.165 ;
        RECT 2.820 4.320 2.990 5.185 ;
        RECT 3.450 4.320 3.620 4.400 ;
        RECT 2.820 4.150 3.620 4.320 ;
        RECT 3.450 4.070 3.620 4.150 ;
        RECT 2.820 2.975 2.990 4.150 ;
        RECT 1.595 3.030 1.765 5.130 ;
        RECT 0.615 4.345 0.995 4.675 ;
        RECT 0.615 1.095 0.785 4.345 ;
        RECT 0.615 0.765 0.995 1.095 ;
        RECT 0.615 0.310 0.785 0.765 ;
        RECT 2.355 4.345 2.525 4.675 ;
        RECT 4.355 0.310 4.525 4.595 ;
        RECT 4.775 0.310 4.945 4.210 ;
        RECT 3.160 2.995 3.490 3.875 ;
        RECT 3.240 2.805 3.410 2.995 ;
        RECT 0.955 2.635 4.185 2.805 ;
        RECT 2.955 2.360 3.125 2.635 ;
        RECT 2.875 2.190 3.205 2.360 ;
        RECT 2.355 3.530 2.525 3.860 ;
        RECT 5.115 2.635 5.520 2.805 ;
        RECT 0.000 2.635 0.445 2.805 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 1.595 0.310 1.765 2.410 ;
        RECT 3.375 1.095 3.545 2.410 ;
        RECT 3.375 0.765 3.755 1.095 ;
        RECT 3.375 0.310 3.545 0.765 ;
        RECT 3.935 0.310 4.105 2.410 ;
        RECT 5.115 1.580 5.285 1.910 ;
        RECT 2.355 1.580 2.525 1.910 ;
        RECT 0.195 0.085 0.365 0.610 ;
        RECT 2.955 0.085 3.125 0.610 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 2.295 4.395 4.585 4.625 ;
        RECT 1.535 4.010 5.005 4.240 ;
        RECT 0.555 3.580 2.585 3.810 ;
        RECT 0.555 1.630 2.585 1.860 ;
        RECT 3.315 1.630 5.345 1.860 ;
        RECT 1.535 0.815 4.165 1.045 ;
        RECT 0.000 -0.240 5.520 0.240 ;
  END
END splab130__mux4_1

MACRO splab130__xor3_1
  CLASS CORE ;
  FOREIGN splab130__xor3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE splab130_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.580 1.385 1.910 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 2.155 0.310 2.325 2.410 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.645 3.530 0.965 3.860 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 4.170 5.060 5.440 ;
        RECT 0.000 0.000 5.060 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 5.060 4.170 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 3.300 4.555 3.630 5.165 ;
        RECT 3.380 2.975 3.550 4.555 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
        RECT 0.755 4.830 0.925 5.355 ;
        RECT 3.800 4.475 3.970 5.355 ;
        RECT 2.575 0.310 2.745 5.130 ;
        RECT 1.175 4.675 1.345 5.130 ;
        RECT 1.175 4.345 1.555 4.675 ;
        RECT 1.175 3.030 1.345 4.345 ;
        RECT 1.735 3.030 1.905 5.130 ;
        RECT 2.155 3.030 2.325 5.130 ;
        RECT 2.915 4.345 3.085 4.675 ;
        RECT 4.720 0.845 4.890 4.185 ;
        RECT 3.800 2.805 3.970 3.955 ;
        RECT 2.915 2.635 4.550 2.805 ;
        RECT 4.220 2.110 4.390 2.635 ;
        RECT 2.915 3.530 3.085 3.860 ;
        RECT 0.675 3.080 1.005 3.250 ;
        RECT 0.755 2.805 0.925 3.080 ;
        RECT 0.000 2.635 2.405 2.805 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 1.175 2.360 1.345 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 1.095 2.190 1.425 2.360 ;
        RECT 0.615 0.310 0.785 2.410 ;
        RECT 3.800 0.530 3.970 2.410 ;
        RECT 3.720 0.360 4.050 0.530 ;
        RECT 1.595 1.095 1.765 2.410 ;
        RECT 1.595 0.765 1.975 1.095 ;
        RECT 1.595 0.310 1.765 0.765 ;
        RECT 2.995 0.310 3.165 2.410 ;
        RECT 3.335 1.580 3.505 1.910 ;
        RECT 0.235 1.175 0.405 1.505 ;
        RECT 3.335 0.765 3.505 1.095 ;
        RECT 0.195 0.085 0.365 0.610 ;
        RECT 1.175 0.085 1.345 0.610 ;
        RECT 4.220 0.085 4.390 0.610 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 2.095 4.395 3.145 4.625 ;
        RECT 1.675 3.985 4.950 4.215 ;
        RECT 1.115 3.580 3.145 3.810 ;
        RECT 1.535 1.630 3.565 1.860 ;
        RECT 0.175 1.225 2.385 1.455 ;
        RECT 2.515 0.815 3.565 1.045 ;
        RECT 3.740 0.815 4.950 1.045 ;
        RECT 0.555 0.395 3.225 0.625 ;
        RECT 0.000 -0.240 5.060 0.240 ;
  END
END splab130__xor3_1

MACRO splab130__fa_1
  CLASS CORE ;
  FOREIGN splab130__fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE splab130_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    ANTENNADIFFAREA 0.117600 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.780 0.405 1.910 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.175 0.310 1.345 2.410 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 4.395 3.030 4.565 5.130 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 0.615 3.030 0.785 5.130 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        RECT 1.595 3.030 1.765 5.130 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 4.170 5.520 5.440 ;
        RECT 0.000 0.000 5.520 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 5.520 4.170 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
        RECT 2.155 5.090 2.325 5.355 ;
        RECT 0.195 5.080 0.365 5.355 ;
        RECT 1.175 5.080 1.345 5.355 ;
        RECT 2.075 4.920 2.405 5.090 ;
        RECT 0.115 4.910 0.445 5.080 ;
        RECT 1.095 4.910 1.425 5.080 ;
        RECT 2.575 3.030 2.745 5.130 ;
        RECT 3.555 3.030 3.725 5.130 ;
        RECT 3.975 3.030 4.145 5.130 ;
        RECT 2.995 4.345 3.375 4.675 ;
        RECT 2.995 1.095 3.165 4.345 ;
        RECT 2.995 0.765 3.375 1.095 ;
        RECT 2.995 0.310 3.165 0.765 ;
        RECT 2.195 4.345 2.365 4.675 ;
        RECT 0.235 3.935 0.405 4.265 ;
        RECT 5.180 2.125 5.350 4.185 ;
        RECT 1.215 3.530 1.385 3.860 ;
        RECT 4.735 2.465 4.905 3.315 ;
        RECT 4.395 2.295 4.905 2.465 ;
        RECT 4.735 2.080 4.905 2.295 ;
        RECT 4.395 0.310 4.565 2.295 ;
        RECT 0.115 3.080 0.445 3.250 ;
        RECT 1.095 3.080 1.425 3.250 ;
        RECT 2.075 3.080 2.405 3.250 ;
        RECT 0.195 2.805 0.365 3.080 ;
        RECT 1.175 2.805 1.345 3.080 ;
        RECT 2.155 2.805 2.325 3.080 ;
        RECT 0.000 2.635 2.825 2.805 ;
        RECT 0.195 2.360 0.365 2.635 ;
        RECT 2.575 2.360 2.745 2.635 ;
        RECT 0.115 2.190 0.445 2.360 ;
        RECT 2.495 2.190 2.825 2.360 ;
        RECT 3.335 2.635 4.565 2.805 ;
        RECT 2.015 1.660 2.185 2.440 ;
        RECT 3.975 0.310 4.145 2.410 ;
        RECT 0.615 1.095 0.785 2.410 ;
        RECT 0.615 0.765 0.995 1.095 ;
        RECT 0.615 0.310 0.785 0.765 ;
        RECT 1.595 0.310 1.765 2.410 ;
        RECT 3.555 0.310 3.725 2.410 ;
        RECT 2.615 1.255 2.785 1.910 ;
        RECT 4.735 1.580 4.905 1.910 ;
        RECT 2.015 0.765 2.185 1.095 ;
        RECT 0.195 0.085 0.365 0.610 ;
        RECT 2.575 0.085 2.745 0.610 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 2.015 0.520 2.185 0.595 ;
        RECT 1.935 0.350 2.265 0.520 ;
      LAYER met1 ;
        RECT 2.135 4.395 4.625 4.625 ;
        RECT 0.175 3.985 5.410 4.215 ;
        RECT 1.155 3.580 4.205 3.810 ;
        RECT 2.515 3.115 4.965 3.345 ;
        RECT 3.915 2.095 5.410 2.325 ;
        RECT 0.175 1.630 2.245 1.860 ;
        RECT 2.935 1.630 4.965 1.860 ;
        RECT 1.535 1.225 2.845 1.455 ;
        RECT 1.115 0.815 2.245 1.045 ;
        RECT 0.555 0.395 3.785 0.625 ;
        RECT 0.000 -0.240 5.520 0.240 ;
  END
END splab130__fa_1

MACRO splab130__diode_2
  CLASS CORE ANTENNACELL ;
  FOREIGN splab130__diode_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.000000 ;
    ANTENNADIFFAREA 0.448500 ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.295 0.825 2.465 ;
    END
  END DIODE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.270 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.270 0.920 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 0.920 2.805 ;
        RECT 0.000 -0.085 0.920 0.085 ;
  END
END splab130__diode_2

END LIBRARY
