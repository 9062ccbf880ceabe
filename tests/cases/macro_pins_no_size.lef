VERSION 5.7 ;
MACRO ldo
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  PIN vin
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 60.000 0.000 100.000 6.000 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 94.000 10.000 100.000 70.000 ;
    END
  END vout
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.000 2.000 3.300 ;
    END
  END trim0
  PIN sns
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 40.000 78.000 42.000 80.000 ;
    END
  END sns
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 80.000 ;
  END
END ldo
END LIBRARY
