VERSION 5.7 ;
MACRO sg13g2_dfrbp_2
  CLASS CORE ;
  SIZE 15.36 BY 3.78 ;
END sg13g2_dfrbp_2
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
  PIN Q
  END Q
END sg13g2_dfrbp_1
MACRO sg13g2_dfrbp_10
  CLASS CORE ;
  SIZE 20.16 BY 3.78 ;
END sg13g2_dfrbp_10
MACRO sg13g2_nosize_1
  CLASS CORE ;
END sg13g2_nosize_1
MACRO sg13g2_inv_1
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
END LIBRARY
