# cell outlines and pin directions for the blockcheck cases
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ErvaCore
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.200 ;
END ErvaCore

MACRO INV_X1
  CLASS CORE ;
  SIZE 0.960 BY 4.200 ;
  SITE ErvaCore ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.400 0.345 1.920 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.350 0.130 0.610 0.480 ;
  END
END INV_X1

MACRO NAND2_X1
  CLASS CORE ;
  SIZE 1.440 BY 4.200 ;
  SITE ErvaCore ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VNW
    DIRECTION INOUT ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END NAND2_X1

MACRO BUF_X2
  CLASS CORE ;
  SIZE 2.400 BY 4.200 ;
  SITE ErvaCore ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VNW
    DIRECTION INOUT ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END BUF_X2

MACRO TAP_VNW
  CLASS CORE ;
  SIZE 0.960 BY 4.200 ;
  SITE ErvaCore ;
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VNW
    DIRECTION INOUT ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END TAP_VNW

MACRO FILL
  CLASS CORE ;
  SIZE 0.480 BY 4.200 ;
  SITE ErvaCore ;
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VNW
    DIRECTION INOUT ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END FILL

MACRO LSUP
  CLASS BLOCK ;
  SIZE 6.240 BY 8.400 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
  END VDDH
  PIN VNW
    DIRECTION INOUT ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END LSUP

END LIBRARY
