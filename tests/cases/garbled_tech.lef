# ------------------------------------------------------------------
# garbled_tech.lef   a technology LEF cut off inside a layer
# ------------------------------------------------------------------
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE      ROUTING ;
  DIRECTION VERTICAL ;
  PITCH     0.48
  OFFSET    0.0 ;
END Metal2

LAYER Metal3
  TYPE      ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH     0.42 ;
