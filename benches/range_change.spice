puflin range_change : range changes of the core at 10 MHz, code 0

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice
.include stimulus_range_change.spice

.param vddd = 1.2

* supplies and reference
.include pins.spice

* core and threshold net
xdut vdda vddd 0 iref out clk en_mid en_low
+ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_b2 d_b1 d_b0 puflin_core
cload out 0 5p

* The options of the whole-circuit benches, so that the settling figures
* compare with the function bench. The figure moves with the tolerance. A
* 5 ns maximum step read every settling time within 0.05 ns of a 2 ns step
* at the three corners, in two thirds of the time.
.tran 1n {t_stop} 0 5n
.option method=gear reltol=3e-4 cshunt=1e-17 klu

.control
set num_threads=1
set numdgt=16
set wr_singlescale
set wr_vecnames
save out xdut.dump
run
rusage time
wrdata range_change.txt v(out) v(xdut.dump)
.endc

.end
