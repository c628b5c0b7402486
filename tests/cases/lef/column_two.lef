VERSION 5.7 ;
MACRO column_two
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END C3
  PIN C7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.465 0.775 2.635 ;
    END
  END C7
  PIN FREE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.785 1.695 1.955 ;
    END
  END FREE
END column_two
END LIBRARY
