# ------------------------------------------------------------------
# rails_disagree.lef   two macros whose VSS rails differ by one grid step
# ------------------------------------------------------------------
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE  0.48 BY 3.78 ;
END CoreSite

MACRO case_cell_a
  CLASS CORE ;
  SIZE  0.48 BY 3.78 ;
  SITE  CoreSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END case_cell_a

MACRO case_cell_b
  CLASS CORE ;
  SIZE  0.48 BY 3.78 ;
  SITE  CoreSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.215 0.48 0.22 ;
    END
  END VSS
END case_cell_b

END LIBRARY
