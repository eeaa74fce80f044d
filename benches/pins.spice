* ----------------------------------------------------------------------------
* pins.spice : supplies and reference current as seen from the pins
* ----------------------------------------------------------------------------

vdda_src vdda_ext 0 {vdd}
rvdda    vdda_ext vdda 1
vddd_src vddd_ext 0 {vddd}
rvddd    vddd_ext vddd 1
iref_src iref 0 25u
riref    iref 0 10meg
ciref    iref 0 2p
