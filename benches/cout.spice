puflin cout : capacitance of the IP on out at code 255

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice

.param vddd = 1.2

* supplies and reference
.include pins.spice

* clock low, 400 mV range, code 255
vclk clk 0 0
ven_mid en_mid 0 0
ven_low en_low 0 0
vd_t1 d_t1 0 {vddd}
vd_t2 d_t2 0 {vddd}
vd_t3 d_t3 0 {vddd}
vd_t4 d_t4 0 {vddd}
vd_t5 d_t5 0 {vddd}
vd_t6 d_t6 0 {vddd}
vd_t7 d_t7 0 {vddd}
vd_t8 d_t8 0 {vddd}
vd_t9 d_t9 0 {vddd}
vd_t10 d_t10 0 {vddd}
vd_t11 d_t11 0 {vddd}
vd_t12 d_t12 0 {vddd}
vd_t13 d_t13 0 {vddd}
vd_t14 d_t14 0 {vddd}
vd_t15 d_t15 0 {vddd}
vd_t16 d_t16 0 {vddd}
vd_t17 d_t17 0 {vddd}
vd_t18 d_t18 0 {vddd}
vd_t19 d_t19 0 {vddd}
vd_t20 d_t20 0 {vddd}
vd_t21 d_t21 0 {vddd}
vd_t22 d_t22 0 {vddd}
vd_t23 d_t23 0 {vddd}
vd_t24 d_t24 0 {vddd}
vd_t25 d_t25 0 {vddd}
vd_t26 d_t26 0 {vddd}
vd_t27 d_t27 0 {vddd}
vd_t28 d_t28 0 {vddd}
vd_t29 d_t29 0 {vddd}
vd_t30 d_t30 0 {vddd}
vd_t31 d_t31 0 {vddd}
vd_b2 d_b2 0 {vddd}
vd_b1 d_b1 0 {vddd}
vd_b0 d_b0 0 {vddd}

xdut vdda vddd 0 iref out clk en_mid en_low
+ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_b2 d_b1 d_b0 puflin_core

* 1 A test current into out, no threshold net
* out is then the on-chip load in parallel with every capacitance that
* charges with out, the common nodes of the on cells included.
iprobe 0 out dc 0 ac 1

.ac dec 50 100k 10g

.control
set num_threads=1
save out
run
let zout = vm(out)
meas ac zout_ohm find zout at=100k
let corner_level = zout_ohm/sqrt(2)
meas ac f3db_hz when zout=corner_level
let cout_pf = 1e12/(2*pi*zout_ohm*f3db_hz)
print cout_pf
.endc

.end
