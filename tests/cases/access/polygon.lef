# access case: a POLYGON, which this reading does not take
VERSION 5.7 ;
MACRO umt_case
  PIN P
    PORT
      LAYER li1 ;
        POLYGON 1.000 0.900 2.000 0.900 2.000 1.500 ;
    END
  END P
END umt_case
