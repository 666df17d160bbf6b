VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 7 ;
    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED ( 2760 5440 ) N ;
    - FILLER_0_4 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 4600 2720 ) N ;
    - PHY_EDGE_ROW_0_Left_1 sky130_fd_sc_hd__decap_3 + PLACED ( 2300 2720 ) N ;
    - TAP_TAPCELL_ROW_0_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 5520 2720 ) N ;
    - first sky130_fd_sc_hd__inv_1 + PLACED ( 6000 2720 ) N ;
    - flop\$q sky130_fd_sc_hd__dfrtp_1 + PLACED ( 8000 2720 ) N ;
    - last sky130_fd_sc_hd__nand2_1 + PLACED ( 16000 2720 ) N ;
END COMPONENTS
END DESIGN
