puflin steer_cout : capacitance of the drawn steering array on out at code 255

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Code 255 on the 400 mV range: every go at vss and every gd at vsh, with vbc
* and vsh at fixed drops below vdda.

.include pins.spice

vbc_src  vdda vbc 0.76
vsh_src  vdda vsh 0.44
vdump    dump 0   0.4

* ------------------------------------------------------------------------------
* Unit currents
* ------------------------------------------------------------------------------
* Ideal sources of 0.78125 uA a unit in place of the unit array, so the
* figure holds the steering array alone.

isrc_t1    vdda src_t1   6.25u
isrc_t2    vdda src_t2   6.25u
isrc_t3    vdda src_t3   6.25u
isrc_t4    vdda src_t4   6.25u
isrc_t5    vdda src_t5   6.25u
isrc_t6    vdda src_t6   6.25u
isrc_t7    vdda src_t7   6.25u
isrc_t8    vdda src_t8   6.25u
isrc_t9    vdda src_t9   6.25u
isrc_t10   vdda src_t10  6.25u
isrc_t11   vdda src_t11  6.25u
isrc_t12   vdda src_t12  6.25u
isrc_t13   vdda src_t13  6.25u
isrc_t14   vdda src_t14  6.25u
isrc_t15   vdda src_t15  6.25u
isrc_t16   vdda src_t16  6.25u
isrc_t17   vdda src_t17  6.25u
isrc_t18   vdda src_t18  6.25u
isrc_t19   vdda src_t19  6.25u
isrc_t20   vdda src_t20  6.25u
isrc_t21   vdda src_t21  6.25u
isrc_t22   vdda src_t22  6.25u
isrc_t23   vdda src_t23  6.25u
isrc_t24   vdda src_t24  6.25u
isrc_t25   vdda src_t25  6.25u
isrc_t26   vdda src_t26  6.25u
isrc_t27   vdda src_t27  6.25u
isrc_t28   vdda src_t28  6.25u
isrc_t29   vdda src_t29  6.25u
isrc_t30   vdda src_t30  6.25u
isrc_t31   vdda src_t31  6.25u
isrc_b2    vdda src_b2   3.125u
isrc_b1    vdda src_b1   1.5625u
isrc_b0    vdda src_b0   0.78125u

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------

xdut vdda vbc out dump
+ src_t1 src_t2 src_t3 src_t4 src_t5 src_t6 src_t7 src_t8 src_t9 src_t10 src_t11 src_t12 src_t13 src_t14 src_t15 src_t16 src_t17 src_t18 src_t19 src_t20 src_t21 src_t22 src_t23 src_t24 src_t25 src_t26 src_t27 src_t28 src_t29 src_t30 src_t31 src_b2 src_b1 src_b0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh vsh
+ steer_array

* out held at 0.4 V, with the test voltage on it
vout out 0 dc 0.4 ac 1

* At 1 MHz and 10 MHz, far below every pole of the block, Im(i) / (2 pi f)
* is the capacitance on out, so the two figures must agree.
.ac dec 1 1meg 10meg

.control
set num_threads=1
save vout#branch
run
let cout = real(-imag(vout#branch) / (2 * pi * frequency))
let cout_pf = cout[0] * 1e12
let cout_10mhz_pf = cout[1] * 1e12
print cout_pf
print cout_10mhz_pf
.endc

.end
