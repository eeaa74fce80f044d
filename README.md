# puflin

puflin is a dual-range 8-bit current-steering DAC on the IHP SG13G2 low-voltage devices. It sets the discriminator threshold and the test-charge step of a photon-counting X-ray readout chip. A reference mirror whose ratio switches 1:4 scales the unit current, so one array of 255 unit sources gives a 400 mV range for calibration scans and a 100 mV range near the noise floor. The output current flows into an on-chip 2 kOhm rppd resistor that drives the 5 pF threshold net. Every figure is untrimmed.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
 iref (25 uA drawn by the bench)               range_q (latched, vdda buffer)
        |                                            |
  +-----v--------------------------------------------v--+  vbp   +------------------------------+
  | ref_mirror  32 unit stacks always on,               |------->| cell_array                   |
  |             96 more switched on for the 100 mV range|        |  unit_array (drawn): 255 unit|
  +-----------------------------------------------------+  vbc   |   PMOS sources, a spare and  |
  | bias_gen    cascode bias vbc, switch off level vsh, |------->|   a ring of 68 dummies       |
  |             vbc 3.1 uA, vsh 25 uA, on both ranges   |  vsh   |  34 steer_cell: cascode and  |
  +-----------------------------------------------------+ |      |   switch pair, weights 8,4,2,1|
                                                          |      +------+---------------+-------+
 code[7:0], range -> thermo_decoder -> 34 lines -> switch_driver x34    | out           | dump
 clk, rst_n          (registered inputs,           (latch open while    |               |
                      rising edge)                  clk is low)   load: 2 kOhm rppd  2 kOhm rppd
                                                                        |
                                                              5 pF threshold net (outside)
```

The decoder registers the code and the range bit on the rising clock edge and decodes them after its registers, so its thermometer lines may glitch just after that edge, while the driver latches hold. The driver latches are transparent while the clock is low, so every switch moves on the falling edge, the update edge. The registered range bit passes through the same latch before the vdda buffer, so the mirror moves on the update edge too. Settling is counted from the update edge.

## 2 Results

The table below gives every row of the specification with its limit and its figure at each corner. The unit array is drawn and extracted, and every bench simulates its extracted netlist (capacitance only). The other blocks are transistor schematics with estimated wire loads, and the decoder is synthesised onto the kit's standard cells. The figures were made by the CI run of section 2.1, and the mismatch rows take the worst of 30 fixed seeds at tt.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt | at most 1.5 LSB | 0.1260 |  |  | met |
| function | at most 1.5 LSB | 0.1260 | 0.1347 | 0.1407 | met |
| dnl_high | at most 0.5 LSB | 0.002593 | 0.003126 | 0.004589 | met |
| dnl_low | at most 0.5 LSB | 0.001920 | 0.001487 | 0.003177 | met |
| inl_high | at most 1.0 LSB | 0.002782 | 0.003282 | 0.004991 | met |
| inl_low | at most 1.0 LSB | 0.005416 | 0.004498 | 0.007123 | met |
| inl_mismatch_high | at most 1.5 LSB | 0.2025 (worst of 30 seeds) |  |  | met |
| fs_ratio | 3.92 to 4.08 | 3.996 | 3.998 | 3.977 | met |
| saturation (1.08 V, 0 C) | at most 0.25 LSB | 0.008460 | 0.008229 | 0.01276 | met |
| settling | at most 100 ns | 65.80 | 72.75 | 60.50 | met |
| power | at most 0.6 mW | 0.2864 |  |  | met |
| model_agreement | at most 0.25 LSB | 0.005931 (worst of seeds 1 and 2) |  |  | met |
| decoder_bench | at most 0 | 0 |  |  | met |
| decoder_reset | at most 0 | 0 |  |  | met |
| flow_setup | at least 0 ns | 8.923 |  |  | met |
| flow_hold | at least 0 ns | 0.1256 |  |  | met |
| flow_route | at most 0 | 0 |  |  | met |
| dnl_low_mismatch | at most 0.25 LSB | 0.1932 (worst of 30 seeds) |  |  | stretch, met |
| glitch | at most 5 pV s | 0.2713 | 1.289 | 0.2651 | stretch, met |
| range_settle (project) | at most 1500 ns | 1250.39 | 1201.54 | 1400.20 | met |
| model_dnl_high (project) | at most 0.5 LSB | 1.1e-5 |  |  | met |
| model_dnl_low (project) | at most 0.5 LSB | 9.5e-7 |  |  | met |
| model_inl_high (project) | at most 1.0 LSB | 0.00071 |  |  | met |
| model_inl_low (project) | at most 1.0 LSB | 6.0e-5 |  |  | met |
| model_fs_ratio (project) | 3.96 to 4.04 | 3.996 |  |  | met |

signoff words every row as "met on the schematic", because the blocks other than the array stay schematics. Every linearity, ratio, settling, glitch and function figure above was simulated with the extracted array. The static sweep holds each code 60 ns without the threshold net. Its held levels lie 0.000 to 0.006 LSB above DC operating points (`make dc-points` on the sources of commit c475001, section 1.1 of the failure notes), so the largest DNL and INL of the nominal corners sit in mid-range. Section 1.1 of the failure notes compares the static rows with those of earlier runs, section 1.20 the function rows and fs_ratio at ff_hot, and section 1.22 the mismatch rows.

The model rows marked as the project's are held by `signoff/puflin.toml` itself, on the model with its blocks characterised at DC. The decoder rows judge the RTL in Icarus and the routed decoder at the slow and fast libraries. The stretch rows are printed and gate nothing. The datasheet gives these results with the timing, power, noise, area, model and crossing runs, and its plots, and names every run that comes from older sources than the CI run.

The benches also print figures that no row bounds. The table below gives those of the same run, except the capacitance on out and the driver edges, which `make cout` and `make driver` made once outside CI on the sources of commit c475001.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| range change, high to low, to 0.5 LSB (ns) | 950.3 | 700.3 | 1400.2 | range_change |
| range change, low to high, to 0.5 LSB (ns) | 1250.4 | 1201.5 | 1150.4 | range_change |
| range change, high to low, whole circuit (ns) | 950.3 | 700.3 | 1400.3 | function |
| vsh at out = 0.5 V, 1.08 V, 0 C (V) | 0.625 | 0.580 | 0.672 | headroom |
| MSB cell common node, same point (V) | 0.548 | 0.599 | 0.522 | headroom |
| unit source Vds / Vdsat of a reference unit, same point (V) | 0.275 / 0.177 | 0.273 / 0.179 | 0.275 / 0.176 | headroom |
| cascode Vds / Vdsat, same point (V) | 0.256 / 0.122 | 0.208 / 0.122 | 0.283 / 0.121 | headroom |
| on switch Vds, same point (V) | 0.048 | 0.099 | 0.022 | headroom |
| 400 mV range full scale (V) | 0.399 | 0.437 | 0.364 | step |
| capacitance of the IP on out at code 255 (pF), `make cout` | 0.338 | 0.325 | 0.464 | cout |
| switch gate crossing, fraction of vsh, `make driver` | 0.12 | 0.00 | 0.25 | driver |
| switch-off gate rise, 10 % to 90 % (ns), `make driver` | 1.05 | 10.6 | 0.40 | driver |

Range settling stays within the 1.5 us that the design allows for it at every corner, and the project's row `range_settle` holds it there. It is measured on the dump net of the core alone, because out holds code 0 during the range change. It is the time of the last clock edge whose feedthrough leaves the 0.5 LSB band, so it moves in steps of 50 ns (sections 1.8, 1.19 and 1.20 of the failure notes). The Vdsat of the unit is read on a unit of the reference mirror, which shares the array unit's gate and current and stays a schematic device. The switch-off edge misses the 1 ns that the first plan gave it at tt and ss_cold. That aim was withdrawn, because the settling and glitch rows that it served are met at every corner (section 1.3 of the failure notes).

### 2.1 Run

The figures of the tables above come from `bash .ci/run` on a clean clone of commit 49cb2a4, with an empty HOME and the locked limits beside it, and with nothing else running on the machine. `signoff/unit_array.toml` and `signoff/puflin.toml` both ended in `SIGNOFF PASS`, and the run exited 0 after 31.9 minutes on 8 cores and 228.6 CPU minutes of all its processes (`/usr/bin/time`). ngspice's own analysis time was 221.1 CPU minutes, of which the 33 linearity runs took 172.3, the three function runs 19.6 and the two model runs 12.1. The faults check took 64 s. The run misses the 30 minutes and the 200 CPU minutes that CI aims at, which is listed in `signoff/pending`, and a machine with two cores would need about two hours for it (section 1.23 of the failure notes).

### 2.2 Drawn unit array

`layout/unit_array.tcl` draws the array in Magic from the kit's `sg13_lv_pmos` generator (w = 2.2 um, l = 4.2 um, one finger), and `make layout` writes `build/layout/unit_array.gds`. The 256 units sit in a 16 by 16 grid inside a ring of 68 dummies. Each segment's 8 units take rows p and 15 - p and columns j, j + 4, 11 - j and 15 - j, two in each quadrant with the centroid at the centre. The binary cells sit next to the centre (bit 2 one unit in each quadrant, bit 1 two opposite units, bit 0 one unit beside the centre), and the spare, wired as a dummy, sits among them. The segments switch on in an order chosen by the script against a quadratic gradient. Each row has its n-well tap strip above it and a channel of Metal2 drain tracks below it, and every drain line ends on its own Metal3 trunk at the right edge, where the 34 lines, vbp and vdda are labelled ports.

The script checks the order on three error surfaces of the unit current, and the table below gives the endpoint INL that each leaves (from `make layout`).

| gradient | INL |
|---|---|
| linear in x, 1 % across the array | 0.0003 LSB |
| linear in y, 1 % across the array | 0.0003 LSB |
| bowl, corner units 1 % above the centre | 0.036 LSB |

`signoff/unit_array.toml` signs the array off as a block of kind analog: zero errors in the kit's KLayout DRC deck, an LVS match by netgen (256 devices and 36 ports), capacitance-only extraction with 2,040 fF of wiring, and the row `unit_spread`. That row biases the extracted array from a unit-sized diode, holds every drain line 0.3 V below vdda, and bounds the largest deviation of a line's current per unit from the mean at 0.5 %. A line with one unit too many or too few reads over 12 %. The fault `unit_drain` (`tests/faults/unit_drain.patch`) draws one unit of segment 2 onto the drain track of segment 3, and LVS fails on it.

The array measures 135.15 um by 152.70 um, 20,640 um2. The extracted netlist holds 324 sg13_lv_pmos devices, each its own instance with no `m` or `nf`: 255 units (8 on each of the 31 segment lines, 4, 2 and 1 on the binary lines), the spare and the 68 dummies, whose four terminals are all on vdda. Every unit therefore draws its own mismatch. One dummy carries all of the vdda diffusion as its source area (about 1,380 um2), which Magic lumps together. It has no bias across it, so it changes no figure. The picture below was made by `make layout-png`.

![unit array](doc/unit_array_layout.png)

### 2.3 Crossings

`make crossings` runs the shortest bench of each block once at the crossings that the corners of CI leave out, with the supply and temperature given explicitly. The corners ss_bcs and ff_wcs are defined in `mk/crossings.toml`, outside `signoff/`, so that CI does not run them. The table below is from one run of `make -j 5 crossings` on the sources of commit c475001, with the extracted array. signoff sim printed every row as met at every crossing, and fs_ratio stays within 0.6 % of 4.00.

| crossing | saturation (LSB) | DNL high / low (LSB) | INL high / low (LSB) | fs_ratio | settling (ns) | vsh / MSB common node (V) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs passives | 0.0098 | 0.0049 / 0.0018 | 0.0052 / 0.0044 | 3.995 | 74.2 | 0.623 / 0.556 |
| ff, 1.08 V, 85 C, bcs passives | 0.0189 | 0.0077 / 0.0030 | 0.0080 / 0.0056 | 3.980 | 61.6 | 0.717 / 0.513 |
| ss MOS, bcs passives, 1.08 V, 0 C | 0.0082 | 0.0022 / 0.0015 | 0.0024 / 0.0049 | 3.998 | 59.3 | 0.580 / 0.599 |
| ff MOS, wcs passives, 1.32 V, 85 C | 0.0079 | 0.0167 / 0.0040 | 0.0167 / 0.0065 | 3.977 | 78.2 | 0.954 / 0.518 |
| vdda 1.32 V, vddd 1.08 V, tt, 27 C | 0.0036 | 0.0023 / 0.0021 | 0.0025 / 0.0060 | 3.996 | 65.7 | 0.874 / 0.556 |
| vdda 1.08 V, vddd 1.32 V, tt, 27 C | 0.0092 | 0.0032 / 0.0017 | 0.0034 / 0.0047 | 3.996 | 66.0 | 0.637 / 0.539 |

The saturation column and the vsh column are from the headroom bench with out forced to 0.5 V. At ss MOS with bcs passives, vsh sits 19 mV below the common node of the MSB cell at out = 0.5 V, so the off switch sees 19 mV of forward Vsg, the same thin margin as at ss_cold. The slowest settling is the ff MOS with wcs passives case (78.2 ns), whose 2.22 kOhm load is the hot wcs case of finding R10 of the design review. Each run took 0.4 to 0.8 CPU minutes for the headroom bench, 3.9 to 5.1 for the linearity bench and 0.8 to 1.1 for the step bench, with five runs side by side and up to four others on the machine.

`make function-split` runs the function bench once at the two split supplies of finding R6 of the design review, with the options of CI. On the sources of commit 3689b84 it read a worst level error of 0.0446 LSB with vdda at 1.32 V and vddd at 1.08 V, and 0.0425 LSB with vdda at 1.08 V and vddd at 1.32 V, both at code 1 of the 100 mV range, with 6.6 and 7.7 CPU minutes. The second supply stopped with "timestep too small" on an earlier circuit (section 1.21 of the failure notes). The crossing table above was not run again on the present circuit.

### 2.4 Power-up

`make power-up` ramps vdda and vddd from 0 V over 5 us through their 1 Ohm feeds, with iref scaled by the same ramp, holds rst_n low until 75 ns after the ramp, and then sets codes 0, 255 and 128 on the 400 mV range and on the 100 mV range. Each code is held 4 periods and the range change 16 periods. The table below gives the level reached and the time from the update edge to within 0.5 LSB of it.

| step | tt (V / ns) | ss_cold (V / ns) | ff_hot (V / ns) |
|---|---|---|---|
| 400 mV range, code 0 | 7.2e-8 / 0 | -5.1e-7 / 0 | 5.7e-6 / 0 |
| 400 mV range, code 255 | 0.39943 / 65.9 | 0.43670 / 72.6 | 0.36381 / 61.5 |
| 400 mV range, code 128 | 0.20046 / 59.3 | 0.21916 / 65.5 | 0.18258 / 54.2 |
| 100 mV range, code 0 | 1.0e-7 / 85.0 | -5.0e-7 / 90.6 | 5.7e-6 / 81.6 |
| 100 mV range, code 255 | 0.09992 / 65.4 | 0.10920 / 71.3 | 0.09141 / 62.5 |
| 100 mV range, code 128 | 0.05015 / 60.7 | 0.05482 / 66.5 | 0.04590 / 55.6 |

The runs were made on the sources of commit 3689b84, the present circuit, by `make power-up` with three runs side by side. Every run converged at its operating point and ran to its end. ngspice's analysis took 11.6, 11.3 and 12.6 minutes of elapsed time at tt, ss_cold and ff_hot, with up to ten runs on the 8-core machine, so the CPU time was somewhat less (section 1.23 of the failure notes). The deck holds `reltol=1e-4`, because the default tolerance once stopped the ff_hot run with "timestep too small" on clk. The circuit leaves reset cleanly, and every level settles within 91 ns of its update edge. The time at code 0 of the 100 mV range is out's recovery from the range change, while the mirror's own settling is the figure of the range_change bench.

### 2.5 Step started late

`make step-late` runs the step of the step bench 1 us later. On the sources of commit c475001, with the extracted array, it settled in 65.801, 72.748 and 60.505 ns at tt, ss_cold and ff_hot, against 65.801, 72.748 and 60.504 ns from the step bench in the CI run of commit 49cb2a4, whose circuits are the same. The settling time therefore does not depend on how long the circuit had run (section 1.24 of the failure notes).

### 2.6 100 mV range over the mismatch run

CI sweeps the 400 mV range alone over the 30 mismatch seeds, because the one binding row over mismatch reads that range, and it reads the stretch row `dnl_low_mismatch` on the real-number model with the extracted blocks characterised at DC at the same seeds (section 4.6 of the architecture). `make mismatch-low` sweeps the 100 mV range on transistors at those seeds, with the rules of the linearity bench, and runs the model beside it. The table below is from one run on the sources of commit 3689b84, with three runs side by side.

| view | worst \|DNL\| of 30 seeds, 100 mV range | seed | least of 30 seeds |
|---|---|---|---|
| transistors with the extracted array (`mismatch_low`) | 0.1920 LSB | 11 | 0.0516 LSB |
| model on the extracted blocks characterised at DC (`model_blocks`) | 0.1588 LSB | 25 | 0.0634 LSB |

Both meet the stretch limit of 0.25 LSB. The model characterises the blocks alone, whose netlist draws its mismatch apart from that of the core, so a seed of the model and the same seed of the transistor sweep are two different samples, and the two columns compare as the worst of two sets of 30, not seed by seed (section 8.1 of the datasheet). The transistor sweep took 2.92 minutes a seed on average and 3.62 at most, from ngspice's analysis time, which is elapsed time and ran with up to nine runs on the 8-core machine.

### 2.7 Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the output noise is an estimate from `.noise` of the core at a static code with the clock held low (`make noise`), integrated from 1 Hz to 1 GHz. It covers the static level and not the clock feedthrough. The table below gives it in uV rms, in LSB of its range and in LSB10, a quarter of that LSB, which is the step of the 10-bit mode that the architecture plans. The LSB of each corner is that of the power-up run of section 2.4. The runs were made on the sources of commit 3689b84.

| range and code | tt (uV / LSB / LSB10) | ss_cold | ff_hot |
|---|---|---|---|
| 400 mV, code 128 | 63.4 / 0.040 / 0.16 | 64.5 / 0.038 / 0.15 | 63.8 / 0.045 / 0.18 |
| 400 mV, code 255 | 90.2 / 0.058 / 0.23 | 94.1 / 0.055 / 0.22 | 87.6 / 0.061 / 0.25 |
| 100 mV, code 128 | 44.0 / 0.112 / 0.45 | 44.0 / 0.103 / 0.41 | 45.5 / 0.127 / 0.51 |
| 100 mV, code 255 | 55.6 / 0.142 / 0.57 | 56.7 / 0.132 / 0.53 | 56.2 / 0.157 / 0.63 |

Flicker noise of the unit sources dominates, and the kT/C noise of 5 pF alone is 28.8 uV. One LSB10 of the 100 mV range at full scale is therefore only 1.6 to 1.9 times the DAC's own rms noise, and one LSB10 of the 400 mV range 4.0 to 4.5 times.

## 3 Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make sim` | builds the decoder netlist, the stimulus files and the layout, then runs each bench once at tt, one worker a bench, and prints the wall and CPU minutes of each |
| `make test` | what CI runs: pytest on the measurement code, then `signoff run` on `signoff/unit_array.toml` and `signoff/puflin.toml` |

The runs below are made by hand, outside CI. Their figures are given in section 2, in the datasheet or in the failure notes.

| command | what it does |
|---|---|
| `make layout`, `make layout-png` | draws the unit array, and its picture in `doc/` |
| `make crossings` | headroom, linearity and step benches at the six crossings |
| `make function-split` | the function bench at the two split supplies |
| `make mismatch-low` | the static sweep of the 100 mV range over the 30 mismatch seeds of CI, beside the model on the blocks characterised at DC at the same seeds |
| `make latch-timing` | setup and hold of the clocked latch in its driver, and the delay of the clk wire, at ss_cold and ff_hot, for the decoder's output delays |
| `make power-up` | the power-up run at tt, ss_cold and ff_hot |
| `make dc-points` | held levels of the linearity bench against DC operating points at tt (`DCPOINTS_CORNER=ss_cold` for ss_cold) |
| `make cout`, `make driver`, `make step-late` | capacitance on out at the three corners as CI runs it, one driver's edges, the step 1 us later |
| `make range-change` | both range changes on the core alone at the three corners, as CI runs them |
| `make noise` | output noise of the core from `.noise` at codes 128 and 255 of each range |
| `make model-record` | the model over 300 mismatch seeds, each with the blocks characterised at DC |
| `make decoder-bench`, `make flow` | the decoder's Icarus benches and its OpenROAD flow, as CI runs them |
| `make plots` | the datasheet's plots, from a `signoff run` folder (`PLOT_RUN`) and the model record |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. The last line of a `signoff run` is its verdict, one of those in the table below. Only a last line of `SIGNOFF PASS` is signed off.

| last line | meaning | exit |
|---|---|---|
| `SIGNOFF PASS` | every check passed, or had nothing to judge | 0 |
| `SIGNOFF OPEN` | every failing item is on the list in `signoff/pending`, which CI prints | 0 |
| `SIGNOFF PARTIAL` | `--only` or `--early` left checks out | 0 |
| `SIGNOFF FAIL` | a check failed that is not on that list | 1 |
| `SIGNOFF ERROR` | the configuration could not be read | 2 |

Other tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Yosys (with `read_slang`), Magic, netgen and KLayout, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh, and Python 3 with numpy and pytest. `make plots` also needs matplotlib, which CI does not use. `.ci/run` installs the Debian and Python packages and checks for the rest.

## 4 Benches

Each bench is a plain ngspice deck in `benches/`. Inputs are fed through 200 Ohm with 0.5 ns edges, iref comes from a 25 uA source with 10 MOhm and 2 pF in parallel, each supply is fed through 1 Ohm, and out is loaded with 5 pF, except in the static sweep, where the threshold net sets no level. Transient benches start from a converged operating point with rst_n and clk low, and their post scripts refuse a run whose operating point came from ngspice's transient fallback. The whole-circuit transients and the range change run gear integration with `reltol=3e-4`, `cshunt=1e-17` and KLU (sections 1.8 and 1.21 of the failure notes). The measurement code is the Python package in `tools/`, with its tests in `tests/`.

The table below gives each bench of CI with its budget and the CPU minutes of its runs, from ngspice's own analysis time, except for the decoder and the flow, whose figures cover their own tools. The CI column is from the CI run of section 2.1, with eight runs side by side, and gives tt, ss_cold and ff_hot in that order for a bench that runs at all three corners. The alone column is from runs made outside CI with `signoff sim`, one bench at one corner a run, on the sources of commit c475001, whose circuits equal those of 49cb2a4, with two to six such runs side by side on the 8-core machine.

| bench | what it does | figures | budget (CPU minutes) | CI | alone |
|---|---|---|---|---|---|
| linearity | `.tran` of the core only at static points, clk low, each code held 60 ns in a reflected Gray order on each range, backward Euler, no threshold net | dnl_high_lsb, inl_high_lsb, dnl_low_lsb, inl_low_lsb, fs_ratio | 4 | 5.2, 5.9, 4.9 | 5.9 (tt) |
| linearity, 30 mismatch samples | the same, seeds 1 to 30 at tt | the same | 4 each | 4.9 to 5.4 each, 172.3 for all 33 linearity runs | |
| headroom | `.dc` of out forced 0 to 0.5 V on two cores at codes 0 and 255, 400 mV range | droop_lsb, vsh_v, com_msb_v, stack Vds and Vdsat | | 0.4, 0.5, 0.4 | 0.4 (tt) |
| step | `.tran` of the whole circuit, code 0 to 255 at 10 MHz | settle_ns, power_mw | 2 | 1.1, 1.0, 1.1 | 1.1 (ss_cold) |
| function | `.tran` of the whole circuit, 13 codes on the 400 mV range, the change to the 100 mV range with 20 periods at code 0, 13 codes on the 100 mV range | worst_error_lsb, range_settle_high_to_low_ns | 8 at ss_cold | 6.6, 6.0, 7.0 | 6.7 (ss_cold) |
| range_change | `.tran` of the core alone at 10 MHz, code 0, both range changes with 20 periods each | range_settle_high_to_low_ns, range_settle_low_to_high_ns, range_settle_ns | 2 | 1.6, 1.8, 1.8 | 2.0 (ss_cold) |
| glitch | `.tran` of the whole circuit, 0 to 255, then 127 to 128 and back | area_pvs | 2 | 2.2, 2.1, 2.3 | 2.3 (ss_cold) |
| array_spread | `.op` of the extracted array alone, every drain line held 0.3 V below vdda (`signoff/unit_array.toml`) | max_spread_pct, unit_ua | | seconds at each corner | |
| model, seeds 1 and 2 | one `.tran`, then Icarus: the linearity sweep of the core, then its cells characterised in the same circuit, the model over both ranges, and the two INL curves compared | inl_error_lsb, the model's and the transistors' DNL, INL and fs_ratio | 5 | 6.2 and 5.9 (tt) | 7.4 (seed 1) |
| model_blocks | `.dc`, then Icarus: the blocks alone with every cell on its own ammeter into a forced out, two DC points of each range, and the model | the model's DNL, INL and fs_ratio | | 0.1 (tt) | |
| decoder | Icarus: self-checking testbench and reset test of the RTL (`tb/run_decoder.tcl`) | failures, unknown_outputs | | seconds | |
| flow | the decoder through the kit's stock OpenROAD flow, then slack at the slow and fast libraries with a 5 % derate (`flow/run_flow.tcl`) | setup_slack_ns, hold_slack_ns, route_violations, area_um2 | | 2.1 (OpenROAD, KLayout and Yosys) | |

The benches below are run by make targets outside CI and read by no row.

| bench | analysis | what it does | figures |
|---|---|---|---|
| dc_points | .op | core at codes 0, 1, 127, 128, 254 and 255 of both ranges | out_high_CODE_v, out_low_CODE_v |
| power_up | .tran | whole circuit from 0 V supplies, then three codes on each range | level and settling time of each step |
| driver | .tran | one switch driver with 30 fF loads on the vsh of its own bias generator | crossing_frac, crossing_ns, rise_ns, fall_ns |
| cout | .ac | core at code 255 with a test current into out and no threshold net | cout_pf |
| step_late | .tran | the step bench with the step 1 us later | settle_ns |
| noise | .noise | core at codes 128 and 255 of each range, clk low, 1 Hz to 1 GHz (`make noise`) | noise_RANGE_CODE_uv, spot_RANGE_CODE_nv |
| model_blocks, 300 seeds | as above | the model's mismatch record (`make model-record`) | the model's DNL, INL and fs_ratio of each seed |

The linearity bench is a transient rather than a `.dc` sweep, because a `.dc` sweep through the switch drivers needed gmin stepping at every code (section 1.1 of the failure notes). It holds the codes of each range in a reflected Gray order, so each step moves one driver, with backward Euler and no threshold net. Its held levels agree with DC operating points within 0.0061 LSB at tt and 0.0050 LSB at ss_cold (`make dc-points` on the sources of commit c475001, section 1.1 of the failure notes). A code costs about 14 time points and 50 Newton iterations, half of them the switching of the steering cells, and the run misses the 2 minutes a range that the plan gives it (sections 1.17 and 1.18 of the failure notes). The runs alone took up to 21 % more CPU time than the same runs under the load of CI, so a run's CPU time varied by that much on this machine, and the budgets are judged on the larger figure. Section 1.23 of the failure notes gives the scatter between CI runs. The function run meets its 8 minutes at ss_cold, the step and range change runs meet their 2, and the linearity, model and glitch runs miss theirs, which is listed in `signoff/pending`.

## 5 Repository

| folder | contents |
|---|---|
| `spice/` | one block a file: ref_mirror, bias_gen, unit_array (written by `make_unit_array.tcl`), steer_cell, cell_array, clocked_latch (used by the drivers and the range latch), switch_driver, load, puflin_core, puflin |
| `layout/` | the Magic script of the unit array |
| `rtl/` | the thermometer decoder with registered inputs in SystemVerilog |
| `model/` | the real-number model of the whole DAC in SystemVerilog |
| `tb/` | the decoder's self-checking testbench and reset test, the model's code sweep, and the script that runs the decoder benches |
| `flow/` | Yosys script and netlist writer that turn the decoder into kit standard cells with wire-load estimates, and the OpenROAD flow configuration and run script |
| `benches/` | ngspice decks and their stimulus files (written by `tools.stimulus`, `tools.sweep` and `tools.power_up`) |
| `tools/` | measurement code run as each deck's post script, the model bench, the crossing, DC-point and model-record tables, and the datasheet plots |
| `tests/` | pytest tests of `tools/`, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `mk/` | make fragments: decoder, logic benches, flow, layout, DC points, model record, plots, runs outside CI and the crossing corners |
| `doc/` | datasheet with its plots, design review table, design failure notes and the layout picture |
