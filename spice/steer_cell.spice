* ----------------------------------------------------------------------------
* steer_cell.spice : cascode and switch pair of one current cell
* ----------------------------------------------------------------------------
* n is the number of units that the cell carries (8, 4, 2 or 1).

.subckt steer_cell vdda src vbc go gd out dump n=8

xcas   com vbc src vdda sg13_lv_pmos w=2.6u l=1u m={n}      $ 5x unit W/L per unit, Vdsat near 0.10 V
xswo   out  go com vdda sg13_lv_pmos w=1u l=0.13u m={n}      $ near 50 mV drop on at 6.25 uA, gate at vss
xswd   dump gd com vdda sg13_lv_pmos w=1u l=0.13u m={n}

.ends steer_cell
