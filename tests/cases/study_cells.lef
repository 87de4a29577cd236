MACRO hapra_small
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
END hapra_small
MACRO sg13g2_small
  SIZE 1.44 BY 3.78 ;
END sg13g2_small
