# Metal2 with its width and no spacing
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  WIDTH		0.16 ;
  SPACING	0.18 ;
END Metal1

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  PITCH		0.48 ;
  WIDTH		0.20 ;
  AREA      0.144 ;
END Metal2

END LIBRARY
