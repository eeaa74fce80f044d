puflin array_spread : per-unit current of every drain line of the unit array

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdda_src vdda 0 {vdd}

* unit-sized diode from the reference current of one unit
xref vbp vbp vdda vdda sg13_lv_pmos w=2.2u l=4.2u
iref vbp 0 0.78125u

* ------------------------------------------------------------------------------
* Array, every drain line held 0.3 V below vdda
* ------------------------------------------------------------------------------

xdut vdda vbp
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 b2 b1 b0
+ unit_array

vd_t1  t1  0 {vdd - 0.3}
vd_t2  t2  0 {vdd - 0.3}
vd_t3  t3  0 {vdd - 0.3}
vd_t4  t4  0 {vdd - 0.3}
vd_t5  t5  0 {vdd - 0.3}
vd_t6  t6  0 {vdd - 0.3}
vd_t7  t7  0 {vdd - 0.3}
vd_t8  t8  0 {vdd - 0.3}
vd_t9  t9  0 {vdd - 0.3}
vd_t10 t10 0 {vdd - 0.3}
vd_t11 t11 0 {vdd - 0.3}
vd_t12 t12 0 {vdd - 0.3}
vd_t13 t13 0 {vdd - 0.3}
vd_t14 t14 0 {vdd - 0.3}
vd_t15 t15 0 {vdd - 0.3}
vd_t16 t16 0 {vdd - 0.3}
vd_t17 t17 0 {vdd - 0.3}
vd_t18 t18 0 {vdd - 0.3}
vd_t19 t19 0 {vdd - 0.3}
vd_t20 t20 0 {vdd - 0.3}
vd_t21 t21 0 {vdd - 0.3}
vd_t22 t22 0 {vdd - 0.3}
vd_t23 t23 0 {vdd - 0.3}
vd_t24 t24 0 {vdd - 0.3}
vd_t25 t25 0 {vdd - 0.3}
vd_t26 t26 0 {vdd - 0.3}
vd_t27 t27 0 {vdd - 0.3}
vd_t28 t28 0 {vdd - 0.3}
vd_t29 t29 0 {vdd - 0.3}
vd_t30 t30 0 {vdd - 0.3}
vd_t31 t31 0 {vdd - 0.3}
vd_b2  b2  0 {vdd - 0.3}
vd_b1  b1  0 {vdd - 0.3}
vd_b0  b0  0 {vdd - 0.3}

.control
set num_threads=1
op

* per-unit current of each line
let unit = vector(34)
let unit[0] = i(vd_t1) / 8
let unit[1] = i(vd_t2) / 8
let unit[2] = i(vd_t3) / 8
let unit[3] = i(vd_t4) / 8
let unit[4] = i(vd_t5) / 8
let unit[5] = i(vd_t6) / 8
let unit[6] = i(vd_t7) / 8
let unit[7] = i(vd_t8) / 8
let unit[8] = i(vd_t9) / 8
let unit[9] = i(vd_t10) / 8
let unit[10] = i(vd_t11) / 8
let unit[11] = i(vd_t12) / 8
let unit[12] = i(vd_t13) / 8
let unit[13] = i(vd_t14) / 8
let unit[14] = i(vd_t15) / 8
let unit[15] = i(vd_t16) / 8
let unit[16] = i(vd_t17) / 8
let unit[17] = i(vd_t18) / 8
let unit[18] = i(vd_t19) / 8
let unit[19] = i(vd_t20) / 8
let unit[20] = i(vd_t21) / 8
let unit[21] = i(vd_t22) / 8
let unit[22] = i(vd_t23) / 8
let unit[23] = i(vd_t24) / 8
let unit[24] = i(vd_t25) / 8
let unit[25] = i(vd_t26) / 8
let unit[26] = i(vd_t27) / 8
let unit[27] = i(vd_t28) / 8
let unit[28] = i(vd_t29) / 8
let unit[29] = i(vd_t30) / 8
let unit[30] = i(vd_t31) / 8
let unit[31] = i(vd_b2) / 4
let unit[32] = i(vd_b1) / 2
let unit[33] = i(vd_b0) / 1

let unit_mean = mean(unit)
let unit_ua = unit_mean * 1e6
let max_spread_pct = 100 * vecmax(abs(unit - unit_mean)) / unit_mean
print unit_ua
print max_spread_pct
.endc

.end
