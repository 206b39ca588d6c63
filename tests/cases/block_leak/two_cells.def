VERSION 5.8 ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - gate DOM_AND2 + PLACED ( 960 5040 ) N ;
    - inverter INV_X1 + PLACED ( 4800 5040 ) N ;
    - left_tap TAP + SOURCE DIST + PLACED ( 0 5040 ) N ;
    - right_tap TAP + SOURCE DIST + PLACED ( 6240 5040 ) N ;
    - filler FILL2 + SOURCE DIST + PLACED ( 6240 5040 ) N ;
END COMPONENTS
END DESIGN
