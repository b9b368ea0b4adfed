# access case: a RECT with a word for a number
VERSION 5.7 ;
MACRO umt_case
  PIN P
    PORT
      LAYER li1 ;
        RECT 1.000 0.900 two 1.500 ;
    END
  END P
END umt_case
