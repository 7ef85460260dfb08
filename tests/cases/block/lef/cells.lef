MACRO hc_tap_dh
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 7.56 ;
  SITE hc_dh ;
END hc_tap_dh
MACRO hc_fill_dh
  CLASS CORE SPACER ;
  SIZE 0.48 BY 7.56 ;
  SITE hc_dh ;
END hc_fill_dh
MACRO hc_dff_basic_1
  CLASS CORE ;
  SIZE 5.28 BY 7.56 ;
  SITE hc_dh ;
END hc_dff_basic_1
