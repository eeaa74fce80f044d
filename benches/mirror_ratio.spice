puflin mirror_ratio : unit current of the reference mirror on each range

* ------------------------------------------------------------------------------
* Supply, reference and range settings
* ------------------------------------------------------------------------------
* One mirror a range, each with its own bias generator and 25 uA. The
* enables are active low and come from vdda here.

.include ../spice/bias_gen.spice

.param vddd = {vdd}

vdda_src vdda 0 {vdd}

iref_high iref_high 0 25u
iref_mid  iref_mid  0 25u
iref_low  iref_low  0 25u

xhigh vdda 0 iref_high vbc_high vdda vdda sw_mid_high sw_low_high ref_mirror
xmid  vdda 0 iref_mid  vbc_mid  0    vdda sw_mid_mid  sw_low_mid  ref_mirror
xlow  vdda 0 iref_low  vbc_low  0    0    sw_mid_low  sw_low_low  ref_mirror

xbias_high vdda 0 iref_high vbc_high vsh_high sw_mid_high sw_low_high bias_gen
xbias_mid  vdda 0 iref_mid  vbc_mid  vsh_mid  sw_mid_mid  sw_low_mid  bias_gen
xbias_low  vdda 0 iref_low  vbc_low  vsh_low  sw_mid_low  sw_low_low  bias_gen

* ------------------------------------------------------------------------------
* Replica segments
* ------------------------------------------------------------------------------
* Eight units and their cascode, as one array segment, into 0.3 V.

xrep_high  rc_high  iref_high vdda vdda sg13_lv_pmos w=2.2u l=4.2u m=8
xrepc_high rd_high  vbc_high  rc_high vdda sg13_lv_pmos w=2.6u l=1u m=8
vout_high  rd_high  0 0.3
xrep_mid   rc_mid   iref_mid  vdda vdda sg13_lv_pmos w=2.2u l=4.2u m=8
xrepc_mid  rd_mid   vbc_mid   rc_mid  vdda sg13_lv_pmos w=2.6u l=1u m=8
vout_mid   rd_mid   0 0.3
xrep_low   rc_low   iref_low  vdda vdda sg13_lv_pmos w=2.2u l=4.2u m=8
xrepc_low  rd_low   vbc_low   rc_low  vdda sg13_lv_pmos w=2.6u l=1u m=8
vout_low   rd_low   0 0.3

.control
set num_threads=1
op
let segment_high_ua = i(vout_high) * 1e6
let segment_mid_ua  = i(vout_mid) * 1e6
let segment_low_ua  = i(vout_low) * 1e6
let ratio_high_mid  = i(vout_high) / i(vout_mid)
let ratio_mid_low   = i(vout_mid) / i(vout_low)
print segment_high_ua segment_mid_ua segment_low_ua
print ratio_high_mid
print ratio_mid_low
.endc

.end
