VERSION 5.7 ;
MACRO pad_obs_135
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
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.530 2.140 0.850 4.320 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 0.985 1.500 1.300 2.300 ;
  END
END pad_obs_135
END LIBRARY
