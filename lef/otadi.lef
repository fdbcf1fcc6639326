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
        RECT 2.295 0.4 2.505 2.545 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.75 0.4 2.75 0.65 2.775 0.65 2.775 3.2 2.75 3.2 2.75 3.38 3.01 3.38 3.01 3.2 2.985 3.2 2.985 0.65 3.01 0.65 3.01 0.4 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.885 0.48 1.095 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.645 0.48 3.855 3.3 ;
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
        POLYGON 0 -0.22 0 0.22 0.4 0.22 0.4 1.11 0.56 1.11 0.56 0.22 5.2 0.22 5.2 1.11 5.36 1.11 5.36 0.22 5.76 0.22 5.76 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.395 0.48 1.605 3.3 ;
      RECT 1.905 0.48 2.115 3.3 ;
      RECT 4.155 0.48 4.365 3.3 ;
      RECT 4.665 0.48 4.875 3.3 ;
      POLYGON 3.255 2.255 3.255 3.33 3.28 3.33 3.28 3.38 3.44 3.38 3.44 3.33 3.465 3.33 3.465 2.255 ;
    LAYER Metal2 ;
      RECT 0.845 0.87 2.155 1.07 ;
      RECT 3.605 0.87 4.915 1.07 ;
      RECT 0 1.64 5.76 2.14 ;
      RECT 2.255 2.3 3.505 2.5 ;
  END
END adamp_x1

MACRO adamp_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN adamp_x2 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.4 3.465 2.545 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.71 0.4 3.71 0.65 3.735 0.65 3.735 3.2 3.71 3.2 3.71 3.38 3.97 3.38 3.97 3.2 3.945 3.2 3.945 0.65 3.97 0.65 3.97 0.4 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.825 0.48 1.035 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.605 0.48 4.815 3.3 ;
    END
  END Y_N
  PIN VA
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.64 7.68 2.14 ;
    END
  END VA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0 -0.22 0 0.22 0.34 0.22 0.34 1.21 0.5 1.21 0.5 0.22 7.18 0.22 7.18 1.21 7.34 1.21 7.34 0.22 7.68 0.22 7.68 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.335 0.48 1.545 3.3 ;
      RECT 1.845 0.48 2.055 3.3 ;
      RECT 2.355 0.48 2.565 3.3 ;
      RECT 2.865 0.48 3.075 3.3 ;
      RECT 5.115 0.48 5.325 3.3 ;
      RECT 5.625 0.48 5.835 3.3 ;
      RECT 6.135 0.48 6.345 3.3 ;
      RECT 6.645 0.48 6.855 3.3 ;
      POLYGON 4.215 2.255 4.215 3.33 4.24 3.33 4.24 3.38 4.4 3.38 4.4 3.33 4.425 3.33 4.425 2.255 ;
    LAYER Metal2 ;
      RECT 0.785 0.87 3.115 1.07 ;
      RECT 4.565 0.87 6.895 1.07 ;
      RECT 0 1.64 7.68 2.14 ;
      RECT 3.215 2.3 4.465 2.5 ;
  END
END adamp_x2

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
        RECT 5.895 0.4 6.105 2.545 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 6.35 0.4 6.35 0.65 6.375 0.65 6.375 3.2 6.35 3.2 6.35 3.38 6.61 3.38 6.61 3.2 6.585 3.2 6.585 0.65 6.61 0.65 6.61 0.4 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.425 0.48 1.635 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.245 0.48 7.455 3.3 ;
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
        POLYGON 0 -0.22 0 0.22 0.94 0.22 0.94 1.21 1.1 1.21 1.1 0.22 11.86 0.22 11.86 1.21 12.02 1.21 12.02 0.22 12.96 0.22 12.96 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.405 0.71 0.615 1.21 ;
      RECT 12.345 0.71 12.555 1.21 ;
      RECT 1.935 0.48 2.145 3.3 ;
      RECT 2.445 0.48 2.655 3.3 ;
      RECT 2.955 0.48 3.165 3.3 ;
      RECT 3.465 0.48 3.675 3.3 ;
      RECT 3.975 0.48 4.185 3.3 ;
      RECT 4.485 0.48 4.695 3.3 ;
      RECT 4.995 0.48 5.205 3.3 ;
      RECT 5.505 0.48 5.715 3.3 ;
      RECT 7.755 0.48 7.965 3.3 ;
      RECT 8.265 0.48 8.475 3.3 ;
      RECT 8.775 0.48 8.985 3.3 ;
      RECT 9.285 0.48 9.495 3.3 ;
      RECT 9.795 0.48 10.005 3.3 ;
      RECT 10.305 0.48 10.515 3.3 ;
      RECT 10.815 0.48 11.025 3.3 ;
      RECT 11.325 0.48 11.535 3.3 ;
      POLYGON 6.855 2.255 6.855 3.33 6.88 3.33 6.88 3.38 7.04 3.38 7.04 3.33 7.065 3.33 7.065 2.255 ;
    LAYER Metal2 ;
      RECT 0.365 0.87 5.755 1.07 ;
      RECT 7.205 0.87 12.595 1.07 ;
      RECT 0 1.64 12.96 2.14 ;
      RECT 5.855 2.3 7.105 2.5 ;
  END
END adamp_x4

MACRO adamp_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN adamp_x8 0 0 ;
  SIZE 23.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.935 0.4 11.145 2.545 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 11.39 0.4 11.39 0.65 11.415 0.65 11.415 3.2 11.39 3.2 11.39 3.38 11.65 3.38 11.65 3.2 11.625 3.2 11.625 0.65 11.65 0.65 11.65 0.4 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 0.48 2.595 3.3 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.285 0.48 12.495 3.3 ;
    END
  END Y_N
  PIN VA
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.64 23.04 2.14 ;
    END
  END VA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 23.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0 -0.22 0 0.22 0.88 0.22 0.88 1.21 1.04 1.21 1.04 0.22 1.9 0.22 1.9 1.21 2.06 1.21 2.06 0.22 20.98 0.22 20.98 1.21 21.14 1.21 21.14 0.22 22 0.22 22 1.21 22.16 1.21 22.16 0.22 23.04 0.22 23.04 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 0.71 0.555 1.21 ;
      RECT 1.365 0.71 1.575 1.21 ;
      RECT 21.465 0.71 21.675 1.21 ;
      RECT 22.485 0.71 22.695 1.21 ;
      RECT 2.895 0.48 3.105 3.3 ;
      RECT 3.405 0.48 3.615 3.3 ;
      RECT 3.915 0.48 4.125 3.3 ;
      RECT 4.425 0.48 4.635 3.3 ;
      RECT 4.935 0.48 5.145 3.3 ;
      RECT 5.445 0.48 5.655 3.3 ;
      RECT 5.955 0.48 6.165 3.3 ;
      RECT 6.465 0.48 6.675 3.3 ;
      RECT 6.975 0.48 7.185 3.3 ;
      RECT 7.485 0.48 7.695 3.3 ;
      RECT 7.995 0.48 8.205 3.3 ;
      RECT 8.505 0.48 8.715 3.3 ;
      RECT 9.015 0.48 9.225 3.3 ;
      RECT 9.525 0.48 9.735 3.3 ;
      RECT 10.035 0.48 10.245 3.3 ;
      RECT 10.545 0.48 10.755 3.3 ;
      RECT 12.795 0.48 13.005 3.3 ;
      RECT 13.305 0.48 13.515 3.3 ;
      RECT 13.815 0.48 14.025 3.3 ;
      RECT 14.325 0.48 14.535 3.3 ;
      RECT 14.835 0.48 15.045 3.3 ;
      RECT 15.345 0.48 15.555 3.3 ;
      RECT 15.855 0.48 16.065 3.3 ;
      RECT 16.365 0.48 16.575 3.3 ;
      RECT 16.875 0.48 17.085 3.3 ;
      RECT 17.385 0.48 17.595 3.3 ;
      RECT 17.895 0.48 18.105 3.3 ;
      RECT 18.405 0.48 18.615 3.3 ;
      RECT 18.915 0.48 19.125 3.3 ;
      RECT 19.425 0.48 19.635 3.3 ;
      RECT 19.935 0.48 20.145 3.3 ;
      RECT 20.445 0.48 20.655 3.3 ;
      POLYGON 11.895 2.255 11.895 3.33 11.92 3.33 11.92 3.38 12.08 3.38 12.08 3.33 12.105 3.33 12.105 2.255 ;
    LAYER Metal2 ;
      RECT 0.305 0.87 10.795 1.07 ;
      RECT 12.245 0.87 22.735 1.07 ;
      RECT 0 1.64 23.04 2.14 ;
      RECT 10.895 2.3 12.145 2.5 ;
  END
END adamp_x8

MACRO split_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN split_x1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 0.875 1.205 2.905 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.835 0.435 3.045 3.345 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 0.435 0.515 3.345 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.995 3.085 0.995 3.56 0 3.56 0 4 3.36 4 3.36 3.56 2.405 3.56 2.405 3.085 2.195 3.085 2.195 3.56 1.205 3.56 1.205 3.085 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0 -0.22 0 0.22 0.995 0.22 0.995 0.695 1.205 0.695 1.205 0.22 2.195 0.22 2.195 0.695 2.405 0.695 2.405 0.22 3.36 0.22 3.36 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.685 0.435 1.685 3.345 1.895 3.345 1.895 1.88 2.43 1.88 2.43 1.62 1.895 1.62 1.895 0.435 ;
  END
END split_x1

MACRO vatap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN vatap 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VA
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.64 2.88 2.14 ;
      LAYER Metal4 ;
        RECT 0.27 0.12 2.61 3.66 ;
    END
  END VA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 1.64 2.88 2.14 ;
  END
END vatap

MACRO ao21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ao21_x1 0 0 ;
  SIZE 24.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 12.105 0.415 12.105 0.49 12.08 0.49 12.08 0.65 12.105 0.65 12.105 3.2 12.08 3.2 12.08 3.38 12.34 3.38 12.34 3.2 12.315 3.2 12.315 0.65 12.34 0.65 12.34 0.49 12.315 0.49 12.315 0.415 ;
      LAYER Metal2 ;
        RECT 12.065 0.46 13.315 0.66 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 12.56 0.49 12.56 0.65 12.585 0.65 12.585 3.2 12.56 3.2 12.56 3.38 12.82 3.38 12.82 3.2 12.795 3.2 12.795 0.65 12.82 0.65 12.82 0.49 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.71 0.4 3.71 0.65 3.735 0.65 3.735 2.955 3.945 2.955 3.945 0.65 3.97 0.65 3.97 0.4 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.19 0.4 4.19 0.65 4.215 0.65 4.215 3.2 4.19 3.2 4.19 3.36 4.45 3.36 4.45 3.2 4.425 3.2 4.425 0.65 4.45 0.65 4.45 0.4 ;
    END
  END A2_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 19.43 0.4 19.43 0.65 19.455 0.65 19.455 3.2 19.43 3.2 19.43 3.38 19.69 3.38 19.69 3.2 19.665 3.2 19.665 0.65 19.69 0.65 19.69 0.4 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 19.91 0.4 19.91 0.65 19.935 0.65 19.935 3.2 19.91 3.2 19.91 3.38 20.17 3.38 20.17 3.2 20.145 3.2 20.145 0.65 20.17 0.65 20.17 0.4 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.84 2.025 3.06 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 21.315 0.84 21.315 3.2 21.29 3.2 21.29 3.38 21.55 3.38 21.55 3.2 21.525 3.2 21.525 0.84 ;
    END
  END Y_N
  PIN VA
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.64 24.48 2.14 ;
    END
  END VA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 24.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        POLYGON 0 -0.22 0 0.22 0.31 0.22 0.31 1.39 0.47 1.39 0.47 0.22 17.05 0.22 17.05 1.24 17.21 1.24 17.21 0.22 23.38 0.22 23.38 1.39 23.54 1.39 23.54 0.22 24.48 0.22 24.48 -0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.145 0.79 8.355 1.525 ;
      RECT 16.515 0.79 16.725 1.525 ;
      RECT 0.795 0.79 1.005 2.545 ;
      RECT 8.655 0.79 8.865 2.545 ;
      RECT 9.165 0.79 9.375 2.545 ;
      RECT 17.535 0.94 17.745 2.545 ;
      RECT 7.635 0.79 7.845 2.955 ;
      RECT 16.005 0.79 16.215 2.955 ;
      RECT 23.865 0.79 24.075 2.955 ;
      RECT 2.835 0.84 3.045 3.06 ;
      RECT 5.085 0.84 5.295 3.06 ;
      RECT 5.595 0.825 5.805 3.06 ;
      RECT 6.105 0.84 6.315 3.06 ;
      RECT 6.615 0.825 6.825 3.06 ;
      RECT 7.125 0.84 7.335 3.06 ;
      RECT 9.675 0.84 9.885 3.06 ;
      RECT 10.695 0.84 10.905 3.06 ;
      RECT 11.715 0.84 11.925 3.06 ;
      RECT 13.455 0.84 13.665 3.06 ;
      RECT 13.965 0.825 14.175 3.06 ;
      RECT 14.475 0.84 14.685 3.06 ;
      RECT 14.985 0.825 15.195 3.06 ;
      RECT 15.495 0.84 15.705 3.06 ;
      RECT 18.045 0.84 18.255 3.06 ;
      RECT 18.555 0.84 18.765 3.06 ;
      RECT 19.065 0.84 19.275 3.06 ;
      RECT 20.805 0.825 21.015 3.06 ;
      RECT 21.825 0.825 22.035 3.06 ;
      RECT 22.335 0.84 22.545 3.06 ;
      RECT 22.845 0.825 23.055 3.06 ;
      POLYGON 4.695 2.665 4.695 3.2 4.67 3.2 4.67 3.36 4.93 3.36 4.93 3.2 4.905 3.2 4.905 2.665 ;
      POLYGON 13.065 0.415 13.065 3.2 13.04 3.2 13.04 3.36 13.3 3.36 13.3 3.2 13.275 3.2 13.275 0.415 ;
      POLYGON 20.415 1.235 20.415 3.2 20.39 3.2 20.39 3.36 20.65 3.36 20.65 3.2 20.625 3.2 20.625 1.235 ;
      RECT 1.305 0.84 1.515 3.365 ;
      RECT 2.325 0.84 2.535 3.365 ;
      RECT 3.345 0.84 3.555 3.365 ;
      RECT 10.185 0.84 10.395 3.365 ;
      RECT 11.205 0.84 11.415 3.365 ;
    LAYER Metal2 ;
      RECT 5.555 0.87 23.095 1.07 ;
      RECT 1.775 1.28 18.805 1.48 ;
      RECT 19.415 1.28 20.665 1.48 ;
      RECT 0 1.64 24.48 2.14 ;
      RECT 0.755 2.3 8.905 2.5 ;
      RECT 9.125 2.3 22.585 2.5 ;
      RECT 3.695 2.71 4.945 2.91 ;
      RECT 7.595 2.71 24.115 2.91 ;
      RECT 1.265 3.12 11.455 3.32 ;
  END
END ao21_x1
END LIBRARY
