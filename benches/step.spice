puflin step : code 0 to 255 at 10 MHz, settling and power

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice
.include ../spice/puflin.spice
.include stimulus_step.spice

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
save out vdda_ext vddd_ext vdda_src#branch vddd_src#branch
run
rusage time
wrdata step.txt v(out)

* power from 200 ns to the end of the run, step included
let pa = -v(vdda_ext)*i(vdda_src)
let pd = -v(vddd_ext)*i(vddd_src)
meas tran pa_avg avg pa from=200n
meas tran pd_avg avg pd from=200n
let power_mw = (pa_avg + pd_avg)*1e3
print power_mw
.endc

.end
