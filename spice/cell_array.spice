* ----------------------------------------------------------------------------
* cell_array.spice : unit array and its 34 steering cells
* ----------------------------------------------------------------------------

.subckt cell_array vdda vbp vbc out dump go_t1 go_t2 go_t3 go_t4 go_t5 go_t6 go_t7 go_t8 go_t9 go_t10 go_t11 go_t12 go_t13 go_t14 go_t15 go_t16 go_t17 go_t18 go_t19 go_t20 go_t21 go_t22 go_t23 go_t24 go_t25 go_t26 go_t27 go_t28 go_t29 go_t30 go_t31 go_b2 go_b1 go_b0 gd_t1 gd_t2 gd_t3 gd_t4 gd_t5 gd_t6 gd_t7 gd_t8 gd_t9 gd_t10 gd_t11 gd_t12 gd_t13 gd_t14 gd_t15 gd_t16 gd_t17 gd_t18 gd_t19 gd_t20 gd_t21 gd_t22 gd_t23 gd_t24 gd_t25 gd_t26 gd_t27 gd_t28 gd_t29 gd_t30 gd_t31 gd_b2 gd_b1 gd_b0

* unit sources
xunits vdda vbp src_t1 src_t2 src_t3 src_t4 src_t5 src_t6 src_t7 src_t8 src_t9 src_t10 src_t11 src_t12 src_t13 src_t14 src_t15 src_t16 src_t17 src_t18 src_t19 src_t20 src_t21 src_t22 src_t23 src_t24 src_t25 src_t26 src_t27 src_t28 src_t29 src_t30 src_t31 src_b2 src_b1 src_b0 unit_array

* thermometer segments
xcell_t1   vdda src_t1   vbc go_t1   gd_t1   out dump steer_cell n=8
xcell_t2   vdda src_t2   vbc go_t2   gd_t2   out dump steer_cell n=8
xcell_t3   vdda src_t3   vbc go_t3   gd_t3   out dump steer_cell n=8
xcell_t4   vdda src_t4   vbc go_t4   gd_t4   out dump steer_cell n=8
xcell_t5   vdda src_t5   vbc go_t5   gd_t5   out dump steer_cell n=8
xcell_t6   vdda src_t6   vbc go_t6   gd_t6   out dump steer_cell n=8
xcell_t7   vdda src_t7   vbc go_t7   gd_t7   out dump steer_cell n=8
xcell_t8   vdda src_t8   vbc go_t8   gd_t8   out dump steer_cell n=8
xcell_t9   vdda src_t9   vbc go_t9   gd_t9   out dump steer_cell n=8
xcell_t10  vdda src_t10  vbc go_t10  gd_t10  out dump steer_cell n=8
xcell_t11  vdda src_t11  vbc go_t11  gd_t11  out dump steer_cell n=8
xcell_t12  vdda src_t12  vbc go_t12  gd_t12  out dump steer_cell n=8
xcell_t13  vdda src_t13  vbc go_t13  gd_t13  out dump steer_cell n=8
xcell_t14  vdda src_t14  vbc go_t14  gd_t14  out dump steer_cell n=8
xcell_t15  vdda src_t15  vbc go_t15  gd_t15  out dump steer_cell n=8
xcell_t16  vdda src_t16  vbc go_t16  gd_t16  out dump steer_cell n=8
xcell_t17  vdda src_t17  vbc go_t17  gd_t17  out dump steer_cell n=8
xcell_t18  vdda src_t18  vbc go_t18  gd_t18  out dump steer_cell n=8
xcell_t19  vdda src_t19  vbc go_t19  gd_t19  out dump steer_cell n=8
xcell_t20  vdda src_t20  vbc go_t20  gd_t20  out dump steer_cell n=8
xcell_t21  vdda src_t21  vbc go_t21  gd_t21  out dump steer_cell n=8
xcell_t22  vdda src_t22  vbc go_t22  gd_t22  out dump steer_cell n=8
xcell_t23  vdda src_t23  vbc go_t23  gd_t23  out dump steer_cell n=8
xcell_t24  vdda src_t24  vbc go_t24  gd_t24  out dump steer_cell n=8
xcell_t25  vdda src_t25  vbc go_t25  gd_t25  out dump steer_cell n=8
xcell_t26  vdda src_t26  vbc go_t26  gd_t26  out dump steer_cell n=8
xcell_t27  vdda src_t27  vbc go_t27  gd_t27  out dump steer_cell n=8
xcell_t28  vdda src_t28  vbc go_t28  gd_t28  out dump steer_cell n=8
xcell_t29  vdda src_t29  vbc go_t29  gd_t29  out dump steer_cell n=8
xcell_t30  vdda src_t30  vbc go_t30  gd_t30  out dump steer_cell n=8
xcell_t31  vdda src_t31  vbc go_t31  gd_t31  out dump steer_cell n=8

* binary cells
xcell_b2   vdda src_b2   vbc go_b2   gd_b2   out dump steer_cell n=4
xcell_b1   vdda src_b1   vbc go_b1   gd_b1   out dump steer_cell n=2
xcell_b0   vdda src_b0   vbc go_b0   gd_b0   out dump steer_cell n=1

.ends cell_array
