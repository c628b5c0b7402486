VERSION 5.7 ;
MACRO off_grid
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.777 1.955 ;
    END
  END A
END off_grid
END LIBRARY
