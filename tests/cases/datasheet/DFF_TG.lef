# a bare LEF of the trial flip-flop, 12 sites, for the datasheet tests
VERSION 5.7 ;
MACRO DFF_TG
  CLASS CORE ;
  FOREIGN DFF_TG ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 4.200 ;
  SYMMETRY X Y ;
  SITE ErvaCore ;
END DFF_TG
END LIBRARY
