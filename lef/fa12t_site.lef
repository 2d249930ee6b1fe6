# fa12t site: written by fileadder.views
VERSION 5.8 ;
SITE fa12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END fa12t
END LIBRARY
