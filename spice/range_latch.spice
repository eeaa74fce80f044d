* ----------------------------------------------------------------------------
* range_latch.spice : update-edge latch of the range bit
* ----------------------------------------------------------------------------
* The decoder's range register changes on the rising edge. Passing it through
* a latch that is open while clk is low moves the mirror on the update edge,
* together with the switches, and not 50 ns before the last level is used.

.subckt range_latch d clk q vddd vss

* local clock inverse
xckn   clkn clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xckp   clkn clk  vddd vddd sg13_lv_pmos w=0.3u l=0.13u

* input clocked inverter, on while clk is low
xinp1  in_p  clk  vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xinp2  qn    d    in_p vddd sg13_lv_pmos w=0.3u l=0.13u
xinn2  qn    d    in_n vss  sg13_lv_nmos w=0.3u l=0.13u
xinn1  in_n  clkn vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* feedback clocked inverter, on while clk is high
xfbp1  fb_p  clkn vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xfbp2  qn    q    fb_p vddd sg13_lv_pmos w=0.3u l=0.13u
xfbn2  qn    q    fb_n vss  sg13_lv_nmos w=0.3u l=0.13u
xfbn1  fb_n  clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* output inverter, drives the vdda range buffer
xqp    q     qn   vddd vddd sg13_lv_pmos w=0.6u l=0.13u
xqn    q     qn   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

.ends range_latch
