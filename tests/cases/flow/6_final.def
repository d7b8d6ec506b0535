VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pll_logic ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 187095 187095 ) ;
ROW ROW_0 unithd 5520 10880 FS DO 383 BY 1 STEP 460 0 ;
