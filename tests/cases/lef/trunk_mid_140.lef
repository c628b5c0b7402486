VERSION 5.7 ;
MACRO trunk_mid_140
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.775 1.955 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.990 1.755 1.280 1.985 ;
        RECT 0.990 1.800 1.700 1.940 ;
  END
END trunk_mid_140
END LIBRARY
