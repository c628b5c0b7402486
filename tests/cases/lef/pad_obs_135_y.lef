VERSION 5.7 ;
MACRO pad_obs_135_y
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
        RECT 0.990 1.500 1.300 2.300 ;
        RECT 0.530 2.135 0.850 2.400 ;
  END
END pad_obs_135_y
END LIBRARY
