# access case: met1 beside a narrow pin, 0.005 um too close for either landing
VERSION 5.7 ;
MACRO umt_case
  CLASS CORE ;
  SIZE 3.220 BY 2.380 ;
  PIN P
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.900 1.170 1.500 ;
    END
  END P
  OBS
      LAYER met1 ;
        RECT 1.335 0.000 3.000 2.380 ;
  END
END umt_case
