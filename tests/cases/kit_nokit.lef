VERSION 5.7 ;

MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END nokit_inv_1

END LIBRARY
