MACRO sg13g2_dfrbp_2
  CLASS CORE ;
  SIZE 14.4 BY 3.78 ;
END sg13g2_dfrbp_2

MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12 BY 3.5 ;
  SITE CoreSite ;
END sg13g2_dfrbp_1
