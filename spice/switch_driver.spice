* ----------------------------------------------------------------------------
* switch_driver.spice : reduced-swing switch driver behind a clocked latch
* ----------------------------------------------------------------------------
* Transparent while clk is low, so the switches move on the falling edge.
* d = 1 pulls go to vss (out switch on) and lifts gd to vsh (dump switch off).

.subckt switch_driver d clk go gd vddd vsh vss

xlatch d clk q qn vddd vss clocked_latch

* output stage between vss and vsh
* The pull-ups see a Vsg of only vsh, so they are far weaker than the
* pull-downs. The switch that turns on leads, and both conduct at the
* crossing. The pull-up wells sit on vsh so that no junction can
* forward-bias into an unpowered vddd.
xgon   go    q    vss  vss  sg13_lv_nmos w=0.6u l=0.13u    $ switch on, fast
xgop   go    q    vsh  vsh  sg13_lv_pmos w=0.6u l=0.13u    $ Vsg is only vsh, 0.58 V at ss_cold
xgdn   gd    qn   vss  vss  sg13_lv_nmos w=0.6u l=0.13u
xgdp   gd    qn   vsh  vsh  sg13_lv_pmos w=0.6u l=0.13u

.ends switch_driver
