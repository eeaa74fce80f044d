* ----------------------------------------------------------------------------
* puflin.spice : three-range DAC, decoder and analog core
* ----------------------------------------------------------------------------

.subckt puflin vdda vddd vss iref out clk rst_n range1 range0 code7 code6 code5 code4 code3 code2 code1 code0

* registered decoder, built from rtl/thermo_decoder.sv
xdec clk rst_n range1 range0 code7 code6 code5 code4 code3 code2 code1 code0
+ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31
+ d_b2 d_b1 d_b0 en_mid en_low vddd vss thermo_decoder

* analog core
xcore vdda vddd vss iref out clk en_mid en_low
+ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_b2 d_b1 d_b0 puflin_core

.ends puflin
