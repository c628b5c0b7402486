VERSION 5.7 ;
UNITS
  DATABASE MILS 1000 ;
END UNITS
MACRO unit_unknown
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.775 1.955 ;
    END
  END A
END unit_unknown
END LIBRARY
