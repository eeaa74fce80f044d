puflin mirror_leak : leakage of the mirror's off stacks into vbp

* ------------------------------------------------------------------------------
* Supply, reference and range settings
* ------------------------------------------------------------------------------
* The 400 mV range leaves the middle and low groups off, the 200 mV range the
* low group. The switch currents are read on the schematic devices, so the
* bench runs with --schematic (make mirror-leak).

.include ../spice/bias_gen.spice

.param vddd = {vdd}

vdda_src vdda 0 {vdd}

iref_high iref_high 0 25u
iref_mid  iref_mid  0 25u

xhigh vdda 0 iref_high vbc_high vdda vdda sw_mid_high sw_low_high ref_mirror
xmid  vdda 0 iref_mid  vbc_mid  0    vdda sw_mid_mid  sw_low_mid  ref_mirror

xbias_high vdda 0 iref_high vbc_high vsh_high sw_mid_high sw_low_high bias_gen
xbias_mid  vdda 0 iref_mid  vbc_mid  vsh_mid  sw_mid_mid  sw_low_mid  bias_gen

.control
set num_threads=1
op
let leak_high_pct = 100 * (abs(@n.xhigh.xsw_mid.nsg13_lv_pmos[ids]) + abs(@n.xhigh.xsw_low.nsg13_lv_pmos[ids])) / 25u
let leak_mid_pct  = 100 * abs(@n.xmid.xsw_low.nsg13_lv_pmos[ids]) / 25u
print leak_high_pct
print leak_mid_pct
.endc

.end
