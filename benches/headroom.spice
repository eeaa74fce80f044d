puflin headroom : full-scale current against a forced output

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice

.param vddd = 1.2

* supplies, shared by both cores
vdda_src vdda_ext 0 {vdd}
rvdda    vdda_ext vdda 1
vddd_src vddd_ext 0 {vddd}
rvddd    vddd_ext vddd 1

* one reference current for each core
iref_zero  iref_zero 0 25u
riref_zero iref_zero 0 10meg
ciref_zero iref_zero 0 2p
iref_full  iref_full 0 25u
riref_full iref_full 0 10meg
ciref_full iref_full 0 2p

* clock low, 400 mV range
vclk  clk 0 0
ven_mid en_mid 0 0
ven_low en_low 0 0

* code 0 and code 255
vd_zero_t1 zero_d_t1 0 0
vd_zero_t2 zero_d_t2 0 0
vd_zero_t3 zero_d_t3 0 0
vd_zero_t4 zero_d_t4 0 0
vd_zero_t5 zero_d_t5 0 0
vd_zero_t6 zero_d_t6 0 0
vd_zero_t7 zero_d_t7 0 0
vd_zero_t8 zero_d_t8 0 0
vd_zero_t9 zero_d_t9 0 0
vd_zero_t10 zero_d_t10 0 0
vd_zero_t11 zero_d_t11 0 0
vd_zero_t12 zero_d_t12 0 0
vd_zero_t13 zero_d_t13 0 0
vd_zero_t14 zero_d_t14 0 0
vd_zero_t15 zero_d_t15 0 0
vd_zero_t16 zero_d_t16 0 0
vd_zero_t17 zero_d_t17 0 0
vd_zero_t18 zero_d_t18 0 0
vd_zero_t19 zero_d_t19 0 0
vd_zero_t20 zero_d_t20 0 0
vd_zero_t21 zero_d_t21 0 0
vd_zero_t22 zero_d_t22 0 0
vd_zero_t23 zero_d_t23 0 0
vd_zero_t24 zero_d_t24 0 0
vd_zero_t25 zero_d_t25 0 0
vd_zero_t26 zero_d_t26 0 0
vd_zero_t27 zero_d_t27 0 0
vd_zero_t28 zero_d_t28 0 0
vd_zero_t29 zero_d_t29 0 0
vd_zero_t30 zero_d_t30 0 0
vd_zero_t31 zero_d_t31 0 0
vd_zero_b2 zero_d_b2 0 0
vd_zero_b1 zero_d_b1 0 0
vd_zero_b0 zero_d_b0 0 0
vd_full_t1 full_d_t1 0 {vddd}
vd_full_t2 full_d_t2 0 {vddd}
vd_full_t3 full_d_t3 0 {vddd}
vd_full_t4 full_d_t4 0 {vddd}
vd_full_t5 full_d_t5 0 {vddd}
vd_full_t6 full_d_t6 0 {vddd}
vd_full_t7 full_d_t7 0 {vddd}
vd_full_t8 full_d_t8 0 {vddd}
vd_full_t9 full_d_t9 0 {vddd}
vd_full_t10 full_d_t10 0 {vddd}
vd_full_t11 full_d_t11 0 {vddd}
vd_full_t12 full_d_t12 0 {vddd}
vd_full_t13 full_d_t13 0 {vddd}
vd_full_t14 full_d_t14 0 {vddd}
vd_full_t15 full_d_t15 0 {vddd}
vd_full_t16 full_d_t16 0 {vddd}
vd_full_t17 full_d_t17 0 {vddd}
vd_full_t18 full_d_t18 0 {vddd}
vd_full_t19 full_d_t19 0 {vddd}
vd_full_t20 full_d_t20 0 {vddd}
vd_full_t21 full_d_t21 0 {vddd}
vd_full_t22 full_d_t22 0 {vddd}
vd_full_t23 full_d_t23 0 {vddd}
vd_full_t24 full_d_t24 0 {vddd}
vd_full_t25 full_d_t25 0 {vddd}
vd_full_t26 full_d_t26 0 {vddd}
vd_full_t27 full_d_t27 0 {vddd}
vd_full_t28 full_d_t28 0 {vddd}
vd_full_t29 full_d_t29 0 {vddd}
vd_full_t30 full_d_t30 0 {vddd}
vd_full_t31 full_d_t31 0 {vddd}
vd_full_b2 full_d_b2 0 {vddd}
vd_full_b1 full_d_b1 0 {vddd}
vd_full_b0 full_d_b0 0 {vddd}
xzero vdda vddd 0 iref_zero out_zero clk en_mid en_low
+ zero_d_t1 zero_d_t2 zero_d_t3 zero_d_t4 zero_d_t5 zero_d_t6 zero_d_t7 zero_d_t8 zero_d_t9 zero_d_t10 zero_d_t11 zero_d_t12 zero_d_t13 zero_d_t14 zero_d_t15 zero_d_t16 zero_d_t17 zero_d_t18 zero_d_t19 zero_d_t20 zero_d_t21 zero_d_t22 zero_d_t23 zero_d_t24 zero_d_t25 zero_d_t26 zero_d_t27 zero_d_t28 zero_d_t29 zero_d_t30 zero_d_t31 zero_d_b2 zero_d_b1 zero_d_b0 puflin_core
xfull vdda vddd 0 iref_full out_full clk en_mid en_low
+ full_d_t1 full_d_t2 full_d_t3 full_d_t4 full_d_t5 full_d_t6 full_d_t7 full_d_t8 full_d_t9 full_d_t10 full_d_t11 full_d_t12 full_d_t13 full_d_t14 full_d_t15 full_d_t16 full_d_t17 full_d_t18 full_d_t19 full_d_t20 full_d_t21 full_d_t22 full_d_t23 full_d_t24 full_d_t25 full_d_t26 full_d_t27 full_d_t28 full_d_t29 full_d_t30 full_d_t31 full_d_b2 full_d_b1 full_d_b0 puflin_core

* out forced on both, the full core's source following the swept one
* The on-chip load carries the same current in both, so the difference of the
* two source currents is the array current alone.
vforce   out_zero 0 0
eforce   force_full 0 out_zero 0 1
vsense   out_full force_full 0

.dc vforce 0 0.5 0.01

* stack voltages of segment 31 and the off level at out = 0.5 V
.meas dc vsh_v          find v(xfull.vsh) at=0.5
.meas dc com_msb_v      find v(xfull.xarray.xsteer.com_t31) at=0.5
.meas dc vds_unit_v     find par('v(vdda)-v(xfull.xarray.src_t31)') at=0.5
.meas dc vds_cascode_v  find par('v(xfull.xarray.src_t31)-v(xfull.xarray.xsteer.com_t31)') at=0.5
.meas dc vds_switch_v   find par('v(xfull.xarray.xsteer.com_t31)-v(out_full)') at=0.5

* saturation voltages beside them
* Devices of a drawn block are renumbered, so each Vdsat is read on a
* replica of the bench's own, at the gate, source and drain voltages of the
* device that it stands for: a unit of segment 31 and the segment's cascode.
erep_src  rep_src  0 xfull.xarray.src_t31 0 1
erep_com  rep_com  0 xfull.xarray.xsteer.com_t31 0 1
erep_vbc  rep_vbc  0 xfull.vbc 0 1
xrep_unit rep_src  iref_full vdda    vdda sg13_lv_pmos w=2.2u l=4.2u
xrep_cas  rep_com  rep_vbc   rep_src vdda sg13_lv_pmos w=20.8u l=1u ng=2
.save all @n.xrep_unit.nsg13_lv_pmos[vdss] @n.xrep_cas.nsg13_lv_pmos[vdss]
.meas dc vdsat_unit_v    find @n.xrep_unit.nsg13_lv_pmos[vdss] at=0.5
.meas dc vdsat_cascode_v find @n.xrep_cas.nsg13_lv_pmos[vdss] at=0.5

.control
set num_threads=1
set numdgt=16
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata headroom.txt i(vforce) i(vsense)
.endc

.end
