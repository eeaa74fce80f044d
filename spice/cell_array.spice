* ----------------------------------------------------------------------------
* cell_array.spice : unit array and steering array
* ----------------------------------------------------------------------------

.subckt cell_array vdda vbp vbc out dump go_t1 go_t2 go_t3 go_t4 go_t5 go_t6 go_t7 go_t8 go_t9 go_t10 go_t11 go_t12 go_t13 go_t14 go_t15 go_t16 go_t17 go_t18 go_t19 go_t20 go_t21 go_t22 go_t23 go_t24 go_t25 go_t26 go_t27 go_t28 go_t29 go_t30 go_t31 go_b2 go_b1 go_b0 gd_t1 gd_t2 gd_t3 gd_t4 gd_t5 gd_t6 gd_t7 gd_t8 gd_t9 gd_t10 gd_t11 gd_t12 gd_t13 gd_t14 gd_t15 gd_t16 gd_t17 gd_t18 gd_t19 gd_t20 gd_t21 gd_t22 gd_t23 gd_t24 gd_t25 gd_t26 gd_t27 gd_t28 gd_t29 gd_t30 gd_t31 gd_b2 gd_b1 gd_b0

* unit sources
xunits vdda vbp src_t1 src_t2 src_t3 src_t4 src_t5 src_t6 src_t7 src_t8 src_t9 src_t10 src_t11 src_t12 src_t13 src_t14 src_t15 src_t16 src_t17 src_t18 src_t19 src_t20 src_t21 src_t22 src_t23 src_t24 src_t25 src_t26 src_t27 src_t28 src_t29 src_t30 src_t31 src_b2 src_b1 src_b0 unit_array

* cascodes and switch pairs
xsteer vdda vbc out dump src_t1 src_t2 src_t3 src_t4 src_t5 src_t6 src_t7 src_t8 src_t9 src_t10 src_t11 src_t12 src_t13 src_t14 src_t15 src_t16 src_t17 src_t18 src_t19 src_t20 src_t21 src_t22 src_t23 src_t24 src_t25 src_t26 src_t27 src_t28 src_t29 src_t30 src_t31 src_b2 src_b1 src_b0 go_t1 go_t2 go_t3 go_t4 go_t5 go_t6 go_t7 go_t8 go_t9 go_t10 go_t11 go_t12 go_t13 go_t14 go_t15 go_t16 go_t17 go_t18 go_t19 go_t20 go_t21 go_t22 go_t23 go_t24 go_t25 go_t26 go_t27 go_t28 go_t29 go_t30 go_t31 go_b2 go_b1 go_b0 gd_t1 gd_t2 gd_t3 gd_t4 gd_t5 gd_t6 gd_t7 gd_t8 gd_t9 gd_t10 gd_t11 gd_t12 gd_t13 gd_t14 gd_t15 gd_t16 gd_t17 gd_t18 gd_t19 gd_t20 gd_t21 gd_t22 gd_t23 gd_t24 gd_t25 gd_t26 gd_t27 gd_t28 gd_t29 gd_t30 gd_t31 gd_b2 gd_b1 gd_b0 steer_array

.ends cell_array
