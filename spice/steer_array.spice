* ----------------------------------------------------------------------------
* steer_array.spice : cascodes and switch pairs of the 34 current cells
* ----------------------------------------------------------------------------
* Each cell carries the drain line of its units (src) through its cascode to
* the common node com, and on to out or to dump through its switch pair. A
* cell of n units has one device of n times the unit's width for each of the
* three, as drawn. No finger is wider than 10.4 um, so a segment's cascode
* has two fingers and every other device one.

.subckt steer_array vdda vbc out dump src_t1 src_t2 src_t3 src_t4 src_t5 src_t6 src_t7 src_t8 src_t9 src_t10 src_t11 src_t12 src_t13 src_t14 src_t15 src_t16 src_t17 src_t18 src_t19 src_t20 src_t21 src_t22 src_t23 src_t24 src_t25 src_t26 src_t27 src_t28 src_t29 src_t30 src_t31 src_b2 src_b1 src_b0 go_t1 go_t2 go_t3 go_t4 go_t5 go_t6 go_t7 go_t8 go_t9 go_t10 go_t11 go_t12 go_t13 go_t14 go_t15 go_t16 go_t17 go_t18 go_t19 go_t20 go_t21 go_t22 go_t23 go_t24 go_t25 go_t26 go_t27 go_t28 go_t29 go_t30 go_t31 go_b2 go_b1 go_b0 gd_t1 gd_t2 gd_t3 gd_t4 gd_t5 gd_t6 gd_t7 gd_t8 gd_t9 gd_t10 gd_t11 gd_t12 gd_t13 gd_t14 gd_t15 gd_t16 gd_t17 gd_t18 gd_t19 gd_t20 gd_t21 gd_t22 gd_t23 gd_t24 gd_t25 gd_t26 gd_t27 gd_t28 gd_t29 gd_t30 gd_t31 gd_b2 gd_b1 gd_b0

* thermometer segments, 8 units each
* The cascode is two fingers of 10.4 um. The kit's model gives a finger wider
* than about 12 um a markedly larger Vsg for the same current per width, so
* every cascode is built from fingers of at most 10.4 um, and the units of
* every cell see the same Vds.
xcas_t1   com_t1   vbc      src_t1   vdda sg13_lv_pmos w=20.8u l=1u    ng=2 $ 2.6 um a unit: 5x the unit W/L, Vdsat near 0.10 V
xswo_t1   out      go_t1    com_t1   vdda sg13_lv_pmos w=8u    l=0.13u $ 1 um a unit: near 50 mV on at 6.25 uA, gate at vss
xswd_t1   dump     gd_t1    com_t1   vdda sg13_lv_pmos w=8u    l=0.13u $ the same as the out switch
xcas_t2   com_t2   vbc      src_t2   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t2   out      go_t2    com_t2   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t2   dump     gd_t2    com_t2   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t3   com_t3   vbc      src_t3   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t3   out      go_t3    com_t3   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t3   dump     gd_t3    com_t3   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t4   com_t4   vbc      src_t4   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t4   out      go_t4    com_t4   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t4   dump     gd_t4    com_t4   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t5   com_t5   vbc      src_t5   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t5   out      go_t5    com_t5   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t5   dump     gd_t5    com_t5   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t6   com_t6   vbc      src_t6   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t6   out      go_t6    com_t6   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t6   dump     gd_t6    com_t6   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t7   com_t7   vbc      src_t7   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t7   out      go_t7    com_t7   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t7   dump     gd_t7    com_t7   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t8   com_t8   vbc      src_t8   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t8   out      go_t8    com_t8   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t8   dump     gd_t8    com_t8   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t9   com_t9   vbc      src_t9   vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t9   out      go_t9    com_t9   vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t9   dump     gd_t9    com_t9   vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t10  com_t10  vbc      src_t10  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t10  out      go_t10   com_t10  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t10  dump     gd_t10   com_t10  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t11  com_t11  vbc      src_t11  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t11  out      go_t11   com_t11  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t11  dump     gd_t11   com_t11  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t12  com_t12  vbc      src_t12  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t12  out      go_t12   com_t12  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t12  dump     gd_t12   com_t12  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t13  com_t13  vbc      src_t13  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t13  out      go_t13   com_t13  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t13  dump     gd_t13   com_t13  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t14  com_t14  vbc      src_t14  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t14  out      go_t14   com_t14  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t14  dump     gd_t14   com_t14  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t15  com_t15  vbc      src_t15  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t15  out      go_t15   com_t15  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t15  dump     gd_t15   com_t15  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t16  com_t16  vbc      src_t16  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t16  out      go_t16   com_t16  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t16  dump     gd_t16   com_t16  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t17  com_t17  vbc      src_t17  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t17  out      go_t17   com_t17  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t17  dump     gd_t17   com_t17  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t18  com_t18  vbc      src_t18  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t18  out      go_t18   com_t18  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t18  dump     gd_t18   com_t18  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t19  com_t19  vbc      src_t19  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t19  out      go_t19   com_t19  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t19  dump     gd_t19   com_t19  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t20  com_t20  vbc      src_t20  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t20  out      go_t20   com_t20  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t20  dump     gd_t20   com_t20  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t21  com_t21  vbc      src_t21  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t21  out      go_t21   com_t21  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t21  dump     gd_t21   com_t21  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t22  com_t22  vbc      src_t22  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t22  out      go_t22   com_t22  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t22  dump     gd_t22   com_t22  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t23  com_t23  vbc      src_t23  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t23  out      go_t23   com_t23  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t23  dump     gd_t23   com_t23  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t24  com_t24  vbc      src_t24  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t24  out      go_t24   com_t24  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t24  dump     gd_t24   com_t24  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t25  com_t25  vbc      src_t25  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t25  out      go_t25   com_t25  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t25  dump     gd_t25   com_t25  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t26  com_t26  vbc      src_t26  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t26  out      go_t26   com_t26  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t26  dump     gd_t26   com_t26  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t27  com_t27  vbc      src_t27  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t27  out      go_t27   com_t27  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t27  dump     gd_t27   com_t27  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t28  com_t28  vbc      src_t28  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t28  out      go_t28   com_t28  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t28  dump     gd_t28   com_t28  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t29  com_t29  vbc      src_t29  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t29  out      go_t29   com_t29  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t29  dump     gd_t29   com_t29  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t30  com_t30  vbc      src_t30  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t30  out      go_t30   com_t30  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t30  dump     gd_t30   com_t30  vdda sg13_lv_pmos w=8u    l=0.13u
xcas_t31  com_t31  vbc      src_t31  vdda sg13_lv_pmos w=20.8u l=1u    ng=2
xswo_t31  out      go_t31   com_t31  vdda sg13_lv_pmos w=8u    l=0.13u
xswd_t31  dump     gd_t31   com_t31  vdda sg13_lv_pmos w=8u    l=0.13u

* binary cells, 4, 2 and 1 units
xcas_b2   com_b2   vbc      src_b2   vdda sg13_lv_pmos w=10.4u l=1u
xswo_b2   out      go_b2    com_b2   vdda sg13_lv_pmos w=4u    l=0.13u
xswd_b2   dump     gd_b2    com_b2   vdda sg13_lv_pmos w=4u    l=0.13u
xcas_b1   com_b1   vbc      src_b1   vdda sg13_lv_pmos w=5.2u  l=1u
xswo_b1   out      go_b1    com_b1   vdda sg13_lv_pmos w=2u    l=0.13u
xswd_b1   dump     gd_b1    com_b1   vdda sg13_lv_pmos w=2u    l=0.13u
xcas_b0   com_b0   vbc      src_b0   vdda sg13_lv_pmos w=2.6u  l=1u
xswo_b0   out      go_b0    com_b0   vdda sg13_lv_pmos w=1u    l=0.13u
xswd_b0   dump     gd_b0    com_b0   vdda sg13_lv_pmos w=1u    l=0.13u

.ends steer_array
