* ----------------------------------------------------------------------------
* switch_driver.spice : clocked latch and reduced-swing switch driver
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

* latch open while clk is low, also used for the range bit
.subckt clocked_latch d clk q qn vddd vss

* local clock inverse
xckn   clkn clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xckp   clkn clk  vddd vddd sg13_lv_pmos w=0.3u l=0.13u

* input clocked inverter, on while clk is low
xinp1  in_p  clk  vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xinp2  qn    d    in_p vddd sg13_lv_pmos w=0.3u l=0.13u
xinn2  qn    d    in_n vss  sg13_lv_nmos w=0.3u l=0.13u
xinn1  in_n  clkn vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* storage inverter
xqp    q     qn   vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xqn    q     qn   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* feedback clocked inverter, on while clk is high
xfbp1  fb_p  clkn vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xfbp2  qn    q    fb_p vddd sg13_lv_pmos w=0.3u l=0.13u
xfbn2  qn    q    fb_n vss  sg13_lv_nmos w=0.3u l=0.13u
xfbn1  fb_n  clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

.ends clocked_latch
