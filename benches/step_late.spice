puflin step_late : the step of the step bench, 1 us later

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice
.include ../spice/puflin.spice
.include stimulus_step_late.spice

.param vddd = 1.2

* supplies and reference
.include pins.spice

* whole circuit and threshold net
xdut vdda vddd 0 iref out clk rst_n range1 range0
+ code7 code6 code5 code4 code3 code2 code1 code0 puflin
cload out 0 5p

.tran 1n {t_stop} 0 2n
.option method=gear reltol=3e-4 cshunt=1e-17 klu

.control
set num_threads=1
set numdgt=16
set wr_singlescale
set wr_vecnames
save out
run
rusage time
wrdata step_late.txt v(out)

.endc

.end
