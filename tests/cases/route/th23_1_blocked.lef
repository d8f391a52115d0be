# Deliberate test case for tests/test_route.py, not a library view: th23_1.lef as committed at fc7c74c,
# renamed th23_1_blocked, with pin A covered by obstructions on li1 (its own layer) and met1.
# Besides the name, the lines that end in "# blocks pin A" are the only change; without them it routes.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO th23_1_blocked
  CLASS CORE ;
  FOREIGN th23_1_blocked ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.365 1.255 1.365 1.425 ;
        RECT 1.195 1.425 1.365 1.595 ;
        RECT 1.195 1.595 1.945 1.765 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.115 0.915 4.695 1.085 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.695 0.575 0.865 0.915 ;
        RECT 0.695 0.915 1.195 1.085 ;
        RECT 2.695 1.255 3.695 1.425 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 5.980 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.268800 ;
    PORT
      LAYER li1 ;
        RECT 5.115 0.275 5.445 0.445 ;
        RECT 5.195 0.445 5.365 1.085 ;
        RECT 2.865 1.595 5.365 1.765 ;
        RECT 5.195 1.765 5.365 2.275 ;
        RECT 5.115 2.275 5.445 2.445 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.365 1.255 1.945 1.765 ; # blocks pin A
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.115 0.085 0.445 0.445 ;
        RECT 2.365 0.085 2.695 0.445 ;
        RECT 4.615 0.085 4.945 0.445 ;
        RECT 1.115 0.275 1.445 0.445 ;
        RECT 1.865 0.275 2.195 0.445 ;
        RECT 3.115 0.275 3.445 0.445 ;
        RECT 3.615 0.275 3.945 0.445 ;
        RECT 1.195 0.445 1.445 0.575 ;
        RECT 1.945 0.445 2.115 0.745 ;
        RECT 3.115 0.445 3.365 0.575 ;
        RECT 3.695 0.445 3.865 0.745 ;
        RECT 1.195 0.575 1.615 0.745 ;
        RECT 2.945 0.575 3.365 0.745 ;
        RECT 1.445 0.745 1.615 0.915 ;
        RECT 1.445 0.915 1.865 1.085 ;
        RECT 1.695 1.085 1.865 1.255 ;
        RECT 1.695 1.255 2.365 1.425 ;
        RECT 3.945 1.255 5.195 1.425 ;
        RECT 2.195 1.425 2.365 1.935 ;
        RECT 0.695 1.935 0.865 2.275 ;
        RECT 1.195 1.935 1.865 2.105 ;
        RECT 2.195 1.935 2.615 2.105 ;
        RECT 2.945 1.935 3.865 2.105 ;
        RECT 4.195 1.935 4.365 2.275 ;
        RECT 1.195 2.105 1.445 2.275 ;
        RECT 2.365 2.105 2.615 2.275 ;
        RECT 3.615 2.105 3.865 2.275 ;
        RECT 0.115 2.275 0.445 2.635 ;
        RECT 0.615 2.275 0.945 2.445 ;
        RECT 1.115 2.275 1.445 2.445 ;
        RECT 2.365 2.275 2.695 2.445 ;
        RECT 3.615 2.275 3.945 2.445 ;
        RECT 4.115 2.275 4.445 2.445 ;
        RECT 4.615 2.275 4.945 2.635 ;
        RECT 0.000 2.635 5.980 2.805 ;
      LAYER met1 ;
        RECT 0.365 1.255 1.945 1.765 ; # blocks pin A
        RECT 0.635 0.545 0.925 0.590 ;
        RECT 1.885 0.545 2.175 0.590 ;
        RECT 2.885 0.545 3.175 0.590 ;
        RECT 3.635 0.545 3.925 0.590 ;
        RECT 0.635 0.590 1.100 0.775 ;
        RECT 1.885 0.590 3.175 0.730 ;
        RECT 3.460 0.590 4.100 0.775 ;
        RECT 1.885 0.730 2.175 0.775 ;
        RECT 2.885 0.730 3.175 0.775 ;
        RECT 0.960 0.775 1.100 1.270 ;
        RECT 3.460 0.775 3.600 0.930 ;
        RECT 3.960 0.775 4.100 1.225 ;
        RECT 1.385 0.885 1.675 0.930 ;
        RECT 5.135 0.885 5.425 1.115 ;
        RECT 1.385 0.930 3.600 1.070 ;
        RECT 1.385 1.070 1.675 1.115 ;
        RECT 5.210 1.115 5.350 1.565 ;
        RECT 2.635 1.225 2.925 1.270 ;
        RECT 3.885 1.225 4.175 1.455 ;
        RECT 0.960 1.270 2.925 1.410 ;
        RECT 2.635 1.410 2.925 1.455 ;
        RECT 5.135 1.565 5.425 1.795 ;
        RECT 1.210 1.610 3.600 1.750 ;
        RECT 1.210 1.750 1.350 1.950 ;
        RECT 3.460 1.750 3.600 1.950 ;
        RECT 0.635 1.905 0.925 1.950 ;
        RECT 1.635 1.905 1.925 1.950 ;
        RECT 2.885 1.905 3.175 1.950 ;
        RECT 4.135 1.905 4.425 1.950 ;
        RECT 0.635 1.950 1.350 2.090 ;
        RECT 1.635 1.950 3.175 2.090 ;
        RECT 3.460 1.950 4.425 2.090 ;
        RECT 0.635 2.090 0.925 2.135 ;
        RECT 1.635 2.090 1.925 2.135 ;
        RECT 2.885 2.090 3.175 2.135 ;
        RECT 4.135 2.090 4.425 2.135 ;
  END
END th23_1_blocked
END LIBRARY
