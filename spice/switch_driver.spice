* ----------------------------------------------------------------------------
* switch_driver.spice : clocked latch and reduced-swing switch driver
* ----------------------------------------------------------------------------
* Transparent while clk is low, so the switches move on the falling edge.
* d = 1 pulls go to vss (out switch on) and lifts gd to vsh (dump switch off).

.subckt switch_driver d clk go gd vddd vsh vss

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

* follower delay
* The followers below are gated one slow inverter pair after the pull-downs,
* so the switch that turns off starts to move only once the other is on.
xdqp1  q_b   q    vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xdqn1  q_b   q    vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xdqp2  q_d   q_b  vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xdqn2  q_d   q_b  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xdnp1  qn_b  qn   vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xdnn1  qn_b  qn   vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xdnp2  qn_d  qn_b vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xdnn2  qn_d  qn_b vss  vss  sg13_lv_nmos w=0.15u l=0.3u

* output stage between vss and vsh
* The pull-up wells sit on vsh so that no junction can forward-bias into an
* unpowered vddd.
xgon   go    q    vss  vss  sg13_lv_nmos w=0.6u l=0.13u    $ switch on, fast
xgdn   gd    qn   vss  vss  sg13_lv_nmos w=0.6u l=0.13u

* A PMOS from vsh sees a Vsg of only vsh, 0.55 V at ss and cold, and takes
* over 15 ns to lift 30 fF. An NMOS follower from vsh, gated by vddd logic,
* makes the edge, and the PMOS finishes it to exactly vsh.
xgof   vsh   qn_d go   vss  sg13_lv_nmos w=0.3u l=0.13u
xgdf   vsh   q_d  gd   vss  sg13_lv_nmos w=0.3u l=0.13u
xgop   go    q_d  vsh  vsh  sg13_lv_pmos w=0.6u l=0.13u
xgdp   gd    qn_d vsh  vsh  sg13_lv_pmos w=0.6u l=0.13u

.ends switch_driver
