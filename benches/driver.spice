puflin driver : one switch driver on the vsh of the bias generator

.param vddd = 1.2

* supplies and reference
.include pins.spice

* vsh from its own generator, 400 mV range
vmid_n mid_n 0 {vdd}
vlow_n low_n 0 {vdd}
xref  vdda 0 iref vbc mid_n low_n sw_mid sw_low ref_mirror
xbias vdda 0 iref vbc vsh sw_mid sw_low bias_gen

* clock and data through 200 Ohm, d toggling on alternate periods
vclk_src clk_src 0 pulse(0 {vddd} 10n 0.5n 0.5n 49.5n 100n)
rclk_src clk_src clk 200
vd_src d_src 0 pwl(0 0 30n 0 30.5n {vddd} 130n {vddd} 130.5n 0)
rd_src d_src d 200

* driver with the gate load of a segment cell
xdrv d clk go gd vddd vsh 0 switch_driver
cgo go 0 30f
cgd gd 0 30f

.tran 10p 250n
.option method=gear reltol=1e-4

.control
set num_threads=1
save clk go gd vsh
run
meas tran vsh_v find v(vsh) at=25n
meas tran clk_high find v(clk) at=40n
let clk_half = clk_high/2
let low_level = 0.1*vsh_v
let high_level = 0.9*vsh_v
meas tran clk_fall1 when v(clk)=clk_half fall=1
meas tran clk_fall2 when v(clk)=clk_half fall=2
meas tran cross1 when v(go)=v(gd) cross=1
meas tran cross2 when v(go)=v(gd) cross=2
meas tran vcross1 find v(go) when v(go)=v(gd) cross=1
meas tran vcross2 find v(go) when v(go)=v(gd) cross=2
meas tran gd_low when v(gd)=low_level rise=1
meas tran gd_high when v(gd)=high_level rise=1
meas tran go_high when v(go)=high_level fall=1
meas tran go_low when v(go)=low_level fall=1
let crossing_frac = max(vcross1, vcross2)/vsh_v
let crossing_ns = max(cross1 - clk_fall1, cross2 - clk_fall2)*1e9
let rise_ns = (gd_high - gd_low)*1e9
let fall_ns = (go_low - go_high)*1e9
print crossing_frac crossing_ns rise_ns fall_ns
.endc

.end
