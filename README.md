# puflin

puflin is a dual-range 8-bit current-steering DAC on the IHP SG13G2 low-voltage devices. It sets the discriminator threshold and the test-charge step of a photon-counting X-ray readout chip. A reference mirror whose ratio switches 1:4 scales the unit current, so one array of 255 unit sources gives a 400 mV range for calibration scans and a 100 mV range near the noise floor. The output current flows into an on-chip 2 kOhm rppd resistor that drives the 5 pF threshold net. Every figure is untrimmed.

## 1 Block diagram

```
 iref (25 uA drawn by the bench)               range_q (vdda buffer)
        |                                            |
  +-----v--------------------------------------------v--+  vbp   +------------------------------+
  | ref_mirror  32 unit stacks always on,               |------->| cell_array                   |
  |             96 more switched on for the 100 mV range|        |  unit_array: 255 unit PMOS   |
  +-----------------------------------------------------+  vbc   |   sources and a spare        |
  | bias_gen    cascode bias vbc, switch off level vsh  |------->|  34 steer_cell: cascode and  |
  +-----------------------------------------------------+  vsh   |   switch pair, weights 8,4,2,1|
                                                          |      +------+---------------+-------+
 code[7:0], range -> thermo_decoder -> 34 lines -> switch_driver x34    | out           | dump
 clk, rst_n          (registered, rising edge)     (latch open while    |               |
                                                    clk is low)   load: 2 kOhm rppd  2 kOhm rppd
                                                                        |
                                                              5 pF threshold net (outside)
```

The decoder registers the code and the range bit on the rising clock edge. The driver latches are transparent while the clock is low, so every switch moves on the falling edge, the update edge. Settling is counted from the update edge.

## 2 Results

The table below gives every row of the specification with its limit and its figure at each corner. Every figure comes from the schematic (transistor netlists of every block, the decoder synthesised onto the kit's standard cells), because the unit array is not drawn yet. The rows that the specification asks on the extracted array are therefore still open, and are listed in `signoff/pending` under `unit_array_layout`. The figures were made by `signoff run signoff/puflin.toml` on this machine (the run of section 2.1), and the mismatch rows take the worst of 30 fixed seeds at tt.

| row | limit | tt | ss_cold | ff_hot | status | from |
|---|---|---|---|---|---|---|
| function_tt | at most 1.5 LSB | 0.3054 |  |  | met | schematic |
| function | at most 1.5 LSB | 0.3054 | 0.3109 | 0.3334 | met | schematic |
| dnl_high | at most 0.5 LSB | 0.01222 | 0.006485 | 0.01642 | met on the schematic, extraction pending | schematic |
| dnl_low | at most 0.5 LSB | 0.03176 | 0.01861 | 0.04717 | met on the schematic, extraction pending | schematic |
| inl_high | at most 1.0 LSB | 0.02334 | 0.01156 | 0.03286 | met on the schematic, extraction pending | schematic |
| inl_low | at most 1.0 LSB | 0.0677 | 0.04457 | 0.09971 | met on the schematic, extraction pending | schematic |
| inl_mismatch_high | at most 1.5 LSB | 0.1623 (worst of 30 seeds) |  |  | met | schematic |
| fs_ratio | 3.92 to 4.08 | 3.997 | 3.997 | 3.962 | met | schematic |
| saturation (1.08 V, 0 C) | at most 0.25 LSB | 0.008466 | 0.008228 | 0.01299 | met | schematic |
| settling | at most 100 ns | 64.16 | 71.25 | 58.37 | met | schematic |
| power | at most 0.6 mW | 0.2919 |  |  | met | schematic |
| model_agreement | at most 0.25 LSB | not measured |  |  | pending | none yet |
| decoder_bench | at most 0 | not measured |  |  | pending | none yet |
| decoder_reset | at most 0 | not measured |  |  | pending | none yet |
| flow_setup | at least 0 ns | not measured |  |  | pending | none yet |
| flow_hold | at least 0 ns | not measured |  |  | pending | none yet |
| flow_route | at most 0 | not measured |  |  | pending | none yet |
| dnl_low_mismatch | at most 0.25 LSB | 0.1869 (worst of 30 seeds) |  |  | stretch, met | schematic |
| glitch | at most 5 pV s | 1.998 | 1.781 | 1.937 | stretch, met on the schematic | schematic |

The pending rows have no bench yet (the model, the decoder's Icarus bench and its OpenROAD flow), and they stand in `signoff/pending` with the other parts not built. The stretch rows are printed and gate nothing.

The benches also print figures that no row of the specification bounds. The table below gives those of the same run, except the capacitance on out and the driver edges, which `make cout` and `make driver` made once outside CI.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| range change, high to low, to 0.5 LSB (ns) | 1100 | 1000 | 1400 | function |
| range change, low to high, to 0.5 LSB (ns) | 1279 | 1250 | 1369 | function |
| vsh at out = 0.5 V, 1.08 V, 0 C (V) | 0.625 | 0.580 | 0.672 | headroom |
| MSB cell common node, same point (V) | 0.548 | 0.599 | 0.522 | headroom |
| unit source Vds, same point (V) | 0.275 | 0.273 | 0.275 | headroom |
| cascode Vds, same point (V) | 0.256 | 0.208 | 0.283 | headroom |
| on switch Vds, same point (V) | 0.048 | 0.099 | 0.022 | headroom |
| 400 mV range full scale (V) | 0.399 | 0.437 | 0.361 | step |
| capacitance of the IP on out at code 255 (pF), `make cout` | 0.346 | 0.334 | 0.459 | cout |
| switch gate crossing, fraction of vsh, `make driver` | 0.13 | 0.00 | 0.27 | driver |
| switch-off gate rise, 10 % to 90 % (ns), `make driver` | 1.10 | 11.2 | 0.42 | driver |

Range settling stays within the 1.5 us that the design allows for it, with 100 ns of margin at ff_hot. It is measured on the dump net, because out holds code 0 during the range change. The switch-off edge of the drivers misses the 1 ns of the plan at tt and ss_cold and is listed in `signoff/pending` (section 1.3 of the failure notes). The figure depends on the transient tolerance: with the default `reltol` the ff_hot high-to-low change read 1200 ns instead of 1400 ns.

### 2.1 Run

The figures come from `bash .ci/run` on a clean clone of commit 4b9fb27 with an empty HOME, with the locked limits beside it. That run ended in `SIGNOFF OPEN` (every failing item is on the pending list) after 25.5 minutes on 8 cores. The same run on commit ad564a7, which adds only the benches that no row reads, their make targets, a shared bench fixture and comment changes, gave the same figures to four digits and ended in `SIGNOFF OPEN` after 24.5 minutes.

The step was also run 1 us later (`make step-late`, run once outside CI). It settled in 64.154, 71.257 and 58.378 ns at tt, ss_cold and ff_hot, within 0.01 ns of the step bench, so the settling time does not depend on how long the circuit had run.

## 3 Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make sim` | builds the decoder netlist and the stimulus files, then runs each bench once at tt |
| `make test` | what CI runs: pytest on the measurement code, then `signoff run signoff/puflin.toml` |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

Other tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Yosys (with `read_slang`), tclsh, and Python 3 with numpy and pytest. `.ci/run` installs the Debian and Python packages and checks for the rest.

## 4 Benches

Each bench is a plain ngspice deck in `benches/`. Inputs are fed through 200 Ohm with 0.5 ns edges, iref comes from a 25 uA source with 10 MOhm and 2 pF in parallel, each supply is fed through 1 Ohm, and out is loaded with 5 pF. Transient benches start from a converged operating point with rst_n and clk low, and their post scripts refuse a run whose operating point came from ngspice's transient fallback. The measurement code is the Python package in `tools/`, with its tests in `tests/`.

The run times below were measured with `signoff sim signoff/puflin.toml BENCH --corner tt` on one thread.

| bench | analysis | what it does | figures | run time at tt |
|---|---|---|---|---|
| linearity | .tran, static points | core only, clk low, each code held 50 ns on each range | dnl_high_lsb, inl_high_lsb, dnl_low_lsb, inl_low_lsb, fs_ratio | 3.0 min |
| headroom | .dc | out forced 0 to 0.5 V on two cores at codes 0 and 255, 400 mV range | droop_lsb, vsh_v, com_msb_v, stack voltages | 12 s |
| step | .tran | whole circuit, code 0 to 255 at 10 MHz | settle_ns, power_mw | 1.3 min |
| function | .tran | whole circuit, 13 codes on each range, 20 periods at code 0 after each range change | worst_error_lsb, range_settle_ns | 10.2 min |
| glitch | .tran | whole circuit, 0 to 255, then 127 to 128 and back | area_pvs | 2.6 min |
| driver | .tran | one switch driver with 30 fF loads on the vsh of its own bias generator, run by `make driver` and read by no row | crossing_frac, crossing_ns, rise_ns, fall_ns | seconds |
| cout | .ac | core at code 255 with a test current into out and no threshold net, run by `make cout` and read by no row | cout_pf | 5 s for its three corners at once |
| step_late | .tran | the step bench with the step 1 us later, run by `make step-late` and read by no row | settle_ns | 4.5 min for its three corners at once |

The linearity bench is a transient rather than a `.dc` sweep, because a `.dc` sweep through the switch drivers needed gmin stepping at every code (section 1.1 of the failure notes in `doc/failures.rst`). It misses the 2 minute budget of a linearity run by about one minute. The function bench misses the 10 minute budget of a whole-circuit transient, by 0.2 minutes at tt and by about 1.5 minutes at ff_hot, because it runs with the tighter transient tolerance of section 1.6 of the failure notes.

## 5 Repository

| folder | contents |
|---|---|
| `spice/` | one block a file: ref_mirror, bias_gen, unit_array (written by `make_unit_array.tcl`), steer_cell, cell_array, switch_driver, load, puflin_core, puflin |
| `rtl/` | the registered thermometer decoder in SystemVerilog |
| `flow/` | Yosys script and netlist writer that turn the decoder into kit standard cells |
| `benches/` | ngspice decks and their stimulus files (written by `tools.stimulus` and `tools.sweep`) |
| `tools/` | measurement code run as each deck's post script |
| `tests/` | pytest tests of `tools/`, inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failure notes |
