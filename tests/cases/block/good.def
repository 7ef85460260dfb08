VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14000 28000 ) ;
ROW ROW_0 CoreSite 2000 10000 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2000 13780 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 2000 17560 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 2000 21340 FS DO 20 BY 1 STEP 480 0 ;
ROW ROW_4 hc_dh 2000 10000 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_5 hc_dh 2000 17560 FS DO 20 BY 1 STEP 480 0 ;
TRACKS X 480 DO 29 STEP 480 LAYER Metal1 ;
GCELLGRID X 0 DO 3 STEP 6300 ;
VIAS 1 ;
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
END VIAS
COMPONENTS 6 ;
    - tap_left hc_tap_dh + FIXED ( 2000 10000 ) N ;
    - flop_a hc_dff_basic_1 + PLACED ( 2960 10000 ) N ;
    - flop_b hc_dff_basic_1 + PLACED ( 2960 17560 ) FS ;
    - fill_a hc_fill_dh + SOURCE DIST + PLACED ( 8240 10000 ) N ;
    - buffer sg13g2_buf_1 + PLACED ( 9200 17560 ) N ;
    - spare sg13g2_buf_1 ;
END COMPONENTS
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 400 )
        + PLACED ( 4000 0 ) N ;
END PINS
BLOCKAGES 1 ;
    - PLACEMENT RECT ( 10160 10000 ) ( 11120 25120 ) ;
END BLOCKAGES
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1000 13780 ) ( 12600 13780 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1000 21340 ) ( 12600 21340 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 6000 9000 ) ( 6000 26000 )
      NEW Metal1 0 + SHAPE STRIPE ( 6000 13780 ) via1_2_2200_440_1_5_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1000 10000 ) ( 12600 10000 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1000 17560 ) ( 12600 * )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1000 25120 ) ( 12600 25120 ) ;
END SPECIALNETS
NETS 1 ;
    - clk ( PIN clk ) ( flop_a CLK ) ( flop_b CLK ) + USE SIGNAL
      + ROUTED Metal2 ( 4000 0 ) ( 4000 12000 ) ;
END NETS
END DESIGN
