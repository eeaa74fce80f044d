puflin latch_timing : setup and hold of the clocked latch in its switch driver

* ----------------------------------------------------------------------------
* Definitions
* ----------------------------------------------------------------------------
* The latch is open while clk is low. The switches move on the falling edge
* (the update edge), and the latch closes on the rising edge. Times are read
* where a waveform crosses half its swing, at the pins of the latch (d and
* clk after their feeds and loads); the outputs go and gd cross half of vsh.
*
* delay     from the falling clk edge to the output that turns its switch
*           on (go falling for d 0 to 1, gd falling for d 1 to 0), with d
*           settled about 38 ns before the edge
* setup     the latest change of d before the falling edge for which that
*           delay stays within 10 % of its settled value; negative where d
*           may come after the edge
* hold      the earliest change of d after the rising edge that leaves q
*           within 10 % of vddd of the value it holds, q read from 8 ns
*           before the edge to 1 ns before the next falling edge; negative
*           where d may change before the edge
* clk_wire  from the midpoint of the clk source's edge to the midpoint at the
*           latch pins: the delay that the wire's 25 fF and the clk inputs
*           of 35 latches add behind the 200 Ohm feed, the larger of the two
*           edges
*
* Setup and hold, each for d rising and for d falling, are found by four
* bisections of the offset of d from the clk edge between -1.5 ns and
* +1.5 ns, all four in the same runs: run 0 at the passing ends, then n_iter
* runs at the midpoints. A figure is the offset of the last run that passed,
* so it errs on the safe side by at most 3 ns / 2^n_iter (step_ns). A search
* whose failing end never failed in a run, a run 0 that does not pass, or a
* measure that did not run ends the deck with exit status 1 and no figure.
*
* The edges are those of the other benches, 0.5 ns (0.3 ns from 20 to
* 80 %), slower than the decoder's outputs in the flow's timing (at most
* 0.16 ns from 20 to 80 % on the paths it reports at the slow library), so
* the figures are on the safe side. A copy of this deck with 0.1 ns edges on
* d, run once at each corner, read setup 0.032 ns (ff_hot) and hold
* 0.098 ns (ss_cold), against 0.203 and 0.238 ns with 0.5 ns edges.
*
* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The latch is measured in its switch driver, with the 30 fF gate loads of
* the driver bench, on the vsh of ref_mirror and bias_gen, because setup is
* read where it matters, on the output that turns a switch on: the latch
* then carries its real load, the stage's four gates, and the stage works
* from the real vsh. The other 35 latches on the clk
* wire are there too: the two range latches, and 33 drivers that share one d net
* (fed through 200/33 Ohm with 33 times the d load, so it moves like d) and
* one go and one gd net with 33 times the gate load. They switch with the
* driver under test, as at a full-scale code change, which draws the most
* from clk and vsh. (ngspice refuses m on a subcircuit without parameters,
* so they are separate instances.)
*
* Run with a maximum step of 0.1 ns instead of 1 ns, four runs at ss_cold
* gave the same pass or fail in every test and moved every figure by under
* 1 ps.


.param vddd = 1.2

* offsets of d from the clk edges (s), set by the searches below
.param off_hr = 1.5e-9
.param off_hf = 1.5e-9
.param off_sr = 1.5e-9
.param off_sf = 1.5e-9

* supplies and reference
.include pins.spice

* vsh from its own generator, 400 mV range
vmid_n mid_n 0 {vdd}
vlow_n low_n 0 {vdd}
xref  vdda 0 iref vbc mid_n low_n sw_mid sw_low ref_mirror
xbias vdda 0 iref vbc vsh sw_mid sw_low bias_gen

* supply decoupling of the core
xdecap_vddd vddd 0 cap_cmim w=30u l=30u
xdecap_vdda vdda 0 cap_cmim w=30u l=30u

* clk through 200 Ohm with 0.5 ns edges onto the wire estimate of the core
* Edge midpoints: rising at 10, 90, 170 and 250 ns, falling at 50, 130, 210
* and 290 ns.
vclk_src clk_src 0 pulse(0 {vddd} 9.75n 0.5n 0.5n 39.5n 80n)
rclk_src clk_src clk 200
xwire_clk clk 0 cparasitic c=25f

* d through 200 Ohm with 0.5 ns edges, loaded like a decoder output (the
* decoder's SDC sets 20 fF on every output)
* Edge midpoints: hold tests rising at 10 ns + off_hr and falling at
* 90 ns + off_hf, setup tests rising at 210 ns - off_sr and falling at
* 290 ns - off_sf. The falling edges at 50 and 130 ns give the reference
* delays.
.param t_hr = {10e-9 + off_hr}
.param t_hf = {90e-9 + off_hf}
.param t_sr = {210e-9 - off_sr}
.param t_sf = {290e-9 - off_sf}
vd_src d_src 0 pwl(0 0 {t_hr-0.25n} 0 {t_hr+0.25n} {vddd} {t_hf-0.25n} {vddd} {t_hf+0.25n} 0
+ {t_sr-0.25n} 0 {t_sr+0.25n} {vddd} {t_sf-0.25n} {vddd} {t_sf+0.25n} 0)
rd_src d_src d 200
cd d 0 20f

* driver under test with the gate load of a segment cell
xdrv d clk go gd vddd vsh 0 switch_driver
cgo go 0 30f
cgd gd 0 30f

* the other 33 drivers and the two range latches, on the same clk wire
rdl_src d_src dl {200/33}
cdl dl 0 {33*20f}
xdrvl1  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl2  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl3  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl4  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl5  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl6  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl7  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl8  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl9  dl clk gol gdl vddd vsh 0 switch_driver
xdrvl10 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl11 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl12 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl13 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl14 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl15 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl16 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl17 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl18 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl19 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl20 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl21 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl22 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl23 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl24 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl25 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl26 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl27 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl28 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl29 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl30 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl31 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl32 dl clk gol gdl vddd vsh 0 switch_driver
xdrvl33 dl clk gol gdl vddd vsh 0 switch_driver
cgol gol 0 {33*30f}
cgdl gdl 0 {33*30f}
ven_mid en_mid 0 0
ven_low en_low 0 0
xlatch_mid en_mid clk mid_l mid_ln vddd 0 clocked_latch
xlatch_low en_low clk low_l low_ln vddd 0 clocked_latch

.tran 1n 300n
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save clk d go gd vsh vddd_ext xdrv.q

* State lives in the const plot, which the plot of every run can read.
* Offsets: the passing end of every search is hi, the failing end lo.
setplot const
let n_iter = 10
let k = 0
let bad = 0
let hi_hr = 1.5e-9
let lo_hr = -1.5e-9
let hi_hf = 1.5e-9
let lo_hf = -1.5e-9
let hi_sr = 1.5e-9
let lo_sr = -1.5e-9
let hi_sf = 1.5e-9
let lo_sf = -1.5e-9
let mid_hr = 1.5e-9
let mid_hf = 1.5e-9
let mid_sr = 1.5e-9
let mid_sf = 1.5e-9
let seen_hr = 0
let seen_hf = 0
let seen_sr = 0
let seen_sf = 0
let hold_rise = 0
let hold_fall = 0
let setup_rise = 0
let setup_fall = 0
let vdd_lvl = 0
let vsh_lvl = 0
let delay_rise = 0
let delay_fall = 0
let wire_fall = 0
let wire_rise = 0

* Run 0 takes every offset at its passing end, which it must pass, and the
* reference delays at 50 and 130 ns. Each later run tries the midpoints.
while const.k le const.n_iter
  if const.k gt 0
    let const.mid_hr = (const.hi_hr + const.lo_hr)/2
    let const.mid_hf = (const.hi_hf + const.lo_hf)/2
    let const.mid_sr = (const.hi_sr + const.lo_sr)/2
    let const.mid_sf = (const.hi_sf + const.lo_sf)/2
  end
  alterparam off_hr = $&const.mid_hr
  alterparam off_hf = $&const.mid_hf
  alterparam off_sr = $&const.mid_sr
  alterparam off_sf = $&const.mid_sf
  reset
  run

  * Every measure starts from an impossible value, so one that did not run
  * is caught below.
  let vdd_lvl = -1
  let vsh_lvl = -1
  meas tran vdd_lvl find v(vddd_ext) at=1n > /dev/null
  meas tran vsh_lvl find v(vsh) at=5n > /dev/null
  let vhalf = vdd_lvl/2
  let shalf = vsh_lvl/2
  let tc_r1 = -1
  let tc_r2 = -1
  let tc_r3 = -1
  let tc_r4 = -1
  let tc_f1 = -1
  let tc_f2 = -1
  let tc_f3 = -1
  let tc_f4 = -1
  let td_hr = -1
  let td_hf = -1
  let td_sr = -1
  let td_sf = -1
  let q_hr = -1
  let q_hf = -1
  let to_f1 = -1
  let tg_f2 = -1
  let to_f3 = -1
  let tg_f4 = -1
  meas tran tc_r1 when v(clk)=vhalf rise=1 > /dev/null
  meas tran tc_r2 when v(clk)=vhalf rise=2 > /dev/null
  meas tran tc_r3 when v(clk)=vhalf rise=3 > /dev/null
  meas tran tc_r4 when v(clk)=vhalf rise=4 > /dev/null
  meas tran tc_f1 when v(clk)=vhalf fall=1 > /dev/null
  meas tran tc_f2 when v(clk)=vhalf fall=2 > /dev/null
  meas tran tc_f3 when v(clk)=vhalf fall=3 > /dev/null
  meas tran tc_f4 when v(clk)=vhalf fall=4 > /dev/null
  meas tran td_hr when v(d)=vhalf rise=1 > /dev/null
  meas tran td_hf when v(d)=vhalf fall=1 > /dev/null
  meas tran td_sr when v(d)=vhalf rise=2 > /dev/null
  meas tran td_sf when v(d)=vhalf fall=2 > /dev/null
  meas tran q_hr max v(xdrv.q) from=2n to=49n > /dev/null
  meas tran q_hf min v(xdrv.q) from=82n to=129n > /dev/null
  meas tran to_f3 when v(go)=shalf fall=1 td=205n > /dev/null
  meas tran tg_f4 when v(gd)=shalf fall=1 td=285n > /dev/null
  if const.k eq 0
    meas tran to_f1 when v(go)=shalf fall=1 td=45n > /dev/null
    meas tran tg_f2 when v(gd)=shalf fall=1 td=125n > /dev/null
  else
    let to_f1 = 0
    let tg_f2 = 0
  end
  let missed = (vdd_lvl lt 0) + (vsh_lvl lt 0) + (tc_r1 lt 0) + (tc_r2 lt 0) + (tc_r3 lt 0) + (tc_r4 lt 0)
  let missed = missed + (tc_f1 lt 0) + (tc_f2 lt 0) + (tc_f3 lt 0) + (tc_f4 lt 0)
  let missed = missed + (td_hr lt 0) + (td_hf lt 0) + (td_sr lt 0) + (td_sf lt 0)
  let missed = missed + (q_hr lt -0.5) + (q_hf lt -0.5) + (to_f1 lt 0) + (tg_f2 lt 0) + (to_f3 lt 0) + (tg_f4 lt 0)
  if missed gt 0
    echo "latch_timing: a measure did not run in run $&const.k"
    let const.bad = 1
    break
  end

  if const.k eq 0
    let const.vdd_lvl = vdd_lvl
    let const.vsh_lvl = vsh_lvl
    let const.delay_rise = to_f1 - tc_f1
    let const.delay_fall = tg_f2 - tc_f2
    let const.wire_fall = max(max(tc_f1 - 50n, tc_f2 - 130n), max(tc_f3 - 210n, tc_f4 - 290n))
    let const.wire_rise = max(max(tc_r1 - 10n, tc_r2 - 90n), max(tc_r3 - 170n, tc_r4 - 250n))
  end

  * pass or fail of each test in this run
  let pass_hr = q_hr lt 0.1*const.vdd_lvl
  let pass_hf = q_hf gt 0.9*const.vdd_lvl
  let pass_sr = (to_f3 - tc_f3) le 1.1*const.delay_rise
  let pass_sf = (tg_f4 - tc_f4) le 1.1*const.delay_fall
  if const.k eq 0
    if (pass_hr + pass_hf + pass_sr + pass_sf) lt 4
      echo "latch_timing: the reference run failed at the passing ends of the searches"
      let const.bad = 1
      break
    end
  end

  * The figures are those of the last run that passed.
  if pass_hr
    let const.hi_hr = const.mid_hr
    let const.hold_rise = td_hr - tc_r1
  else
    let const.lo_hr = const.mid_hr
    let const.seen_hr = 1
  end
  if pass_hf
    let const.hi_hf = const.mid_hf
    let const.hold_fall = td_hf - tc_r2
  else
    let const.lo_hf = const.mid_hf
    let const.seen_hf = 1
  end
  if pass_sr
    let const.hi_sr = const.mid_sr
    let const.setup_rise = tc_f3 - td_sr
  else
    let const.lo_sr = const.mid_sr
    let const.seen_sr = 1
  end
  if pass_sf
    let const.hi_sf = const.mid_sf
    let const.setup_fall = tc_f4 - td_sf
  else
    let const.lo_sf = const.mid_sf
    let const.seen_sf = 1
  end

  echo "run $&const.k offsets hr $&const.mid_hr hf $&const.mid_hf sr $&const.mid_sr sf $&const.mid_sf passed $&pass_hr $&pass_hf $&pass_sr $&pass_sf"
  destroy all
  let const.k = const.k + 1
end

setplot const
if bad eq 0
  if (seen_hr + seen_hf + seen_sr + seen_sf) lt 4
    echo "latch_timing: a search never reached a failing run, so its failing end is not shown"
    let bad = 1
  end
end
if bad gt 0
  echo "latch_timing: no figures"
  quit 1
end

let setup_rise_ns = setup_rise*1e9
let setup_fall_ns = setup_fall*1e9
let setup_ns = max(setup_rise_ns, setup_fall_ns)
let hold_rise_ns = hold_rise*1e9
let hold_fall_ns = hold_fall*1e9
let hold_ns = max(hold_rise_ns, hold_fall_ns)
let clk_wire_fall_ns = wire_fall*1e9
let clk_wire_rise_ns = wire_rise*1e9
let clk_wire_ns = max(clk_wire_fall_ns, clk_wire_rise_ns)
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let step_ns = 3/2^n_iter
let vsh_v = vsh_lvl
print setup_ns setup_rise_ns setup_fall_ns
print hold_ns hold_rise_ns hold_fall_ns
print clk_wire_ns clk_wire_fall_ns clk_wire_rise_ns
print delay_rise_ns delay_fall_ns step_ns vsh_v
.endc

.end
