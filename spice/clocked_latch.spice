* ----------------------------------------------------------------------------
* clocked_latch.spice : transmission-gate latch, open while clk is low
* ----------------------------------------------------------------------------
* q is the storage node, and only the keeper holds it while clk is high.
* Load it with gates alone.

.subckt clocked_latch d clk q qn vddd vss

* local clock inverse
* Each latch keeps its own, so the gate closes within one inverter delay of
* the rising edge and before the decoder's new data arrives.
xckn   clkn clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xckp   clkn clk  vddd vddd sg13_lv_pmos w=0.3u l=0.13u

* input gate
xtgn   q     clkn d    vss  sg13_lv_nmos w=0.3u l=0.13u
xtgp   q     clk  d    vddd sg13_lv_pmos w=0.9u l=0.13u    $ opens first on the update edge, sets the go fall

* storage inverter
xqp    qn    q    vddd vddd sg13_lv_pmos w=0.8u l=0.13u    $ fast qn rise, so gd leads go on a 1 to 0 change
xqn    qn    q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* keeper
* The gate must overpower it at every corner. Held at vddd/2, q draws at
* least 13 times the keeper's current from the gate (ss_cold), and the closed
* gate leaks under a thousandth of it (ff_hot).
xkp    q     qn   vddd vddd sg13_lv_pmos w=0.15u l=1u
xkn    q     qn   vss  vss  sg13_lv_nmos w=0.15u l=2u     $ longer than the pmos, for the same margin

.ends clocked_latch
