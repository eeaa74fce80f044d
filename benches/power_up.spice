puflin power_up : supplies ramped from 0 V, then codes 0, 255 and 128 on each range

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice
.include ../spice/puflin.spice
.include stimulus_power_up.spice

.param vddd = 1.2

* supplies and reference, ramped from 0 V
* The reference current is scaled with the ramp, and early in the ramp, before
* the mirror diode conducts, it still pulls iref a little below 0 V.
vdda_src vdda_ext 0 pwl(0 0 {t_ramp} {vdd})
rvdda    vdda_ext vdda 1
vddd_src vddd_ext 0 pwl(0 0 {t_ramp} {vddd})
rvddd    vddd_ext vddd 1
iref_src iref 0 pwl(0 0 {t_ramp} 25u)
riref    iref 0 10meg
ciref    iref 0 2p

* whole circuit and threshold net
xdut vdda vddd 0 iref out clk rst_n range1 range0
+ code7 code6 code5 code4 code3 code2 code1 code0 puflin
cload out 0 5p

.tran 1n {t_stop} 0 2n
.option method=gear reltol=1e-4 cshunt=1e-17 klu

.control
set num_threads=1
set numdgt=16
set wr_singlescale
set wr_vecnames
save out
run
rusage time
wrdata power_up.txt v(out)
.endc

.end
