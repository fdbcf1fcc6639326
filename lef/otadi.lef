# otadi cell abstracts. Written by otadi.lef from the built layouts.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adamp_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN adamp_x1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.27 0.49 2.27 0.65 2.295 0.65 2.295 3.14 2.505 3.14 2.505 0.65 2.53 0.65 2.53 0.49 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.75 0.49 2.75 0.65 2.775 0.65 2.775 3.2 2.75 3.2 2.75 3.36 3.01 3.36 3.01 3.2 2.985 3.2 2.985 0.65 3.01 0.65 3.01 0.49 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.885 0.79 0.885 3.06 1.095 3.06 1.095 1.75 1.905 1.75 1.905 3.06 2.115 3.06 2.115 0.79 1.905 0.79 1.905 1.45 1.095 1.45 1.095 0.79 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.645 0.79 3.645 3.06 3.855 3.06 3.855 1.75 4.665 1.75 4.665 3.06 4.875 3.06 4.875 0.79 4.665 0.79 4.665 1.45 3.855 1.45 3.855 0.79 ;
    END
  END Y_N
  PIN VA
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.64 5.76 2.14 ;
    END
  END VA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0 -0.22 0 0.22 0.4 0.22 0.4 1.17 0.56 1.17 0.56 0.22 5.2 0.22 5.2 1.17 5.36 1.17 5.36 0.22 5.76 0.22 5.76 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.395 0.825 1.605 1.255 ;
      RECT 4.155 0.825 4.365 1.255 ;
      RECT 1.395 2.06 1.605 3.06 ;
      RECT 4.155 2.06 4.365 3.06 ;
      POLYGON 3.255 2.85 3.255 3.2 3.23 3.2 3.23 3.36 3.49 3.36 3.49 3.2 3.465 3.2 3.465 2.85 ;
    LAYER Metal2 ;
      RECT 1.4 0.895 1.6 2.555 ;
      RECT 4.16 0.895 4.36 2.555 ;
      RECT 2.255 2.895 3.505 3.095 ;
  END
END adamp_x1

MACRO adamp_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN adamp_x4 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 5.87 0.49 5.87 0.65 5.895 0.65 5.895 3.14 6.105 3.14 6.105 0.65 6.13 0.65 6.13 0.49 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 6.35 0.49 6.35 0.65 6.375 0.65 6.375 3.2 6.35 3.2 6.35 3.36 6.61 3.36 6.61 3.2 6.585 3.2 6.585 0.65 6.61 0.65 6.61 0.49 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.405 0.79 0.405 1.75 1.425 1.75 1.425 3.06 1.635 3.06 1.635 1.75 2.445 1.75 2.445 3.06 2.655 3.06 2.655 1.75 3.465 1.75 3.465 3.06 3.675 3.06 3.675 1.75 4.485 1.75 4.485 3.06 4.695 3.06 4.695 1.75 5.505 1.75 5.505 3.06 5.715 3.06 5.715 0.79 5.505 0.79 5.505 1.45 4.695 1.45 4.695 0.79 4.485 0.79 4.485 1.45 3.675 1.45 3.675 0.79 3.465 0.79 3.465 1.45 2.655 1.45 2.655 0.79 2.445 0.79 2.445 1.45 1.635 1.45 1.635 0.79 1.425 0.79 1.425 1.45 0.615 1.45 0.615 0.79 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 7.245 0.79 7.245 3.06 7.455 3.06 7.455 1.75 8.265 1.75 8.265 3.06 8.475 3.06 8.475 1.75 9.285 1.75 9.285 3.06 9.495 3.06 9.495 1.75 10.305 1.75 10.305 3.06 10.515 3.06 10.515 1.75 11.325 1.75 11.325 3.06 11.535 3.06 11.535 1.75 12.555 1.75 12.555 0.79 12.345 0.79 12.345 1.45 11.535 1.45 11.535 0.79 11.325 0.79 11.325 1.45 10.515 1.45 10.515 0.79 10.305 0.79 10.305 1.45 9.495 1.45 9.495 0.79 9.285 0.79 9.285 1.45 8.475 1.45 8.475 0.79 8.265 0.79 8.265 1.45 7.455 1.45 7.455 0.79 ;
    END
  END Y_N
  PIN VA
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.64 12.96 2.14 ;
    END
  END VA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0 -0.22 0 0.22 0.94 0.22 0.94 1.17 1.1 1.17 1.1 0.22 11.86 0.22 11.86 1.17 12.02 1.17 12.02 0.22 12.96 0.22 12.96 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.935 0.825 2.145 1.255 ;
      RECT 2.955 0.825 3.165 1.255 ;
      RECT 3.975 0.825 4.185 1.255 ;
      RECT 4.995 0.825 5.205 1.255 ;
      RECT 7.755 0.825 7.965 1.255 ;
      RECT 8.775 0.825 8.985 1.255 ;
      RECT 9.795 0.825 10.005 1.255 ;
      RECT 10.815 0.825 11.025 1.255 ;
      RECT 1.935 2.06 2.145 3.06 ;
      RECT 2.955 2.06 3.165 3.06 ;
      RECT 3.975 2.06 4.185 3.06 ;
      RECT 4.995 2.06 5.205 3.06 ;
      RECT 7.755 2.06 7.965 3.06 ;
      RECT 8.775 2.06 8.985 3.06 ;
      RECT 9.795 2.06 10.005 3.06 ;
      RECT 10.815 2.06 11.025 3.06 ;
      POLYGON 6.855 2.85 6.855 3.2 6.83 3.2 6.83 3.36 7.09 3.36 7.09 3.2 7.065 3.2 7.065 2.85 ;
    LAYER Metal2 ;
      RECT 1.94 0.895 2.14 2.555 ;
      RECT 2.96 0.895 3.16 2.555 ;
      RECT 3.98 0.895 4.18 2.555 ;
      RECT 5 0.895 5.2 2.555 ;
      RECT 7.76 0.895 7.96 2.555 ;
      RECT 8.78 0.895 8.98 2.555 ;
      RECT 9.8 0.895 10 2.555 ;
      RECT 10.82 0.895 11.02 2.555 ;
      RECT 5.855 2.895 7.105 3.095 ;
  END
END adamp_x4
END LIBRARY
