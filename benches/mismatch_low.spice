puflin mismatch_low : static code sweep of the core, 100 mV range alone

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice
.include stimulus_mismatch_low.spice

.param vddd = 1.2

* supplies and reference
.include pins.spice

* clock held low, so the driver latches are transparent
vclk_src clk_src 0 0
rclk_src clk_src clk 200

* core
* The 5 pF threshold net is left off. It sets no static level and would
* only stretch the hold of every code.
xdut vdda vddd 0 iref out clk en_mid en_low
+ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_b2 d_b1 d_b0 puflin_core

* Backward Euler with the truncation error test opened up, so the time step
* follows the code edges and Newton alone. The held levels are checked
* against DC operating points (make dc-points), which is what they stand for.
.tran 1n {t_stop} 0 20n
.option klu maxord=1 trtol=1000

.control
set num_threads=1
set numdgt=16
set wr_singlescale
set wr_vecnames
save out
run
rusage time
wrdata mismatch_low.txt v(out)
.endc

.end
