VERSION 5.7 ;
MACRO coverage
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  PIN ROW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 0.935 ;
    END
  END ROW2
  PIN ROW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END ROW3
  PIN ROW8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.805 1.235 2.975 ;
    END
  END ROW8
  PIN ROW9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 3.145 1.695 3.315 ;
    END
  END ROW9
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.785 2.150 1.955 ;
    END
  END SHORT
  PIN SPLIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.125 2.530 2.295 ;
        RECT 2.530 2.125 2.615 2.295 ;
    END
  END SPLIT
END coverage
END LIBRARY
