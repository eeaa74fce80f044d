# puflin

puflin is an 8-bit current-steering DAC with three full-scale ranges on the IHP SG13G2 low-voltage devices. It sets the discriminator threshold and the test-charge step of a photon-counting X-ray readout chip. A reference mirror whose ratio switches 1:2:4 scales the unit current, so one array of 255 unit sources gives a 400 mV range for calibration scans, a 200 mV middle range and a 100 mV range near the noise floor. The output current flows into an on-chip 2 kOhm rppd resistor that drives the 5 pF threshold net. Every figure is untrimmed.

## 1 Block diagram

The blocks and the signals between them are shown below.

```
 iref (25 uA drawn by the bench)         en_mid, en_low (latched, vdda buffers)
        |                                            |
  +-----v--------------------------------------------v--+  vbp   +------------------------------+
  | ref_mirror (drawn)  32 unit stacks always on,       |------->| cell_array                   |
  |   32 more for 200 mV, 64 more for 100 mV            |        |  unit_array (drawn): 255 unit|
  +-----------------------------------------------------+  vbc   |   PMOS sources, a spare and  |
  | bias_gen    cascode bias vbc, switch off level vsh, |------->|   a ring of 68 dummies       |
  |   copy of 4, 8 or 16 units, vbc 3.1 uA, vsh 25 uA   |  vsh   |  steer_array (drawn): 34     |
  +-----------------------------------------------------+ |      |   cascodes and switch pairs, |
                                                          |      |   weights 8, 4, 2, 1         |
                                                          |      +------+---------------+-------+
 code[7:0], range[1:0] -> thermo_decoder -> 34 lines -> switch_driver x34 | out         | dump
 clk, rst_n          (registered inputs,        (drawn, latch open while  |               |
                      rising edge)                  clk is low)   load (drawn): 2 kOhm rppd each
                                                                        |
                                                              5 pF threshold net (outside)
```

The range pins select the range as the table below gives. A system that ties range[1] low sees the dual-range DAC of the specification, with range[0] high for the 400 mV range.

| range[1:0] | range | stacks on in the mirror | unit current | en_mid | en_low |
|---|---|---|---|---|---|
| 01 | 400 mV | 32 | 0.78125 uA | 0 | 0 |
| 10, 11 | 200 mV | 64 | 0.3906 uA | 1 | 0 |
| 00 | 100 mV | 128 | 0.1953 uA | 1 | 1 |

The decoder registers the code and the two range enables on the rising clock edge and decodes the code after its registers, so its thermometer lines may glitch just after that edge, while the driver latches hold. Reset puts it at code 0 on the 400 mV range. The driver latches are transparent while the clock is low, so every switch moves on the falling edge, the update edge. Each registered enable passes through a latch of the same kind and a vdda buffer to its group of range switches, so the mirror moves on the update edge too, and the bias generator's copy of the unit current switches with it (4, 8 or 16 units), so that vbc and vsh stay where they are on every range. Settling is counted from the update edge.

## 2 Results

The table below gives every row of the specification with its limit and its figure at each corner, followed by the rows that the project holds itself. The unit array, the reference mirror, the steering array, the switch driver and the load are drawn and extracted, and every bench simulates their extracted netlists (capacitance only). The bias generator and the clocked latch of the two range enables are transistor schematics, the wiring between blocks is estimated, and the decoder is synthesised onto the kit's standard cells. The figures were made by the CI run of section 2.1. The mismatch rows take the worst of 30 fixed seeds at tt, on transistors for `inl_mismatch_high` (400 mV range alone) and on the model with the extracted blocks characterised at DC for `dnl_low_mismatch` (section 2.6). The specification's rows read the 400 mV and the 100 mV ranges, and the project holds the 200 mV range to the same DNL and INL limits and its full scale to half and twice those of the other two within 1 %.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt | at most 1.5 LSB | 0.03865 |  |  | met |
| function | at most 1.5 LSB | 0.03865 | 0.07269 | 0.03964 | met |
| dnl_high | at most 0.5 LSB | 0.002536 | 0.003004 | 0.003552 | met |
| dnl_low | at most 0.5 LSB | 0.001996 | 0.001665 | 0.002226 | met |
| inl_high | at most 1.0 LSB | 0.001804 | 0.002304 | 0.002978 | met |
| inl_low | at most 1.0 LSB | 0.002775 | 0.002507 | 0.003426 | met |
| inl_mismatch_high | at most 1.5 LSB | 0.1652 (worst of 30 seeds) |  |  | met |
| fs_ratio | 3.92 to 4.08 | 4.0010 | 4.0029 | 3.9847 | met |
| saturation (1.08 V, 0 C) | at most 0.25 LSB | 0.009291 | 0.00893 | 0.01373 | met |
| settling | at most 100 ns | 65.57 | 72.47 | 60.00 | met |
| power | at most 0.6 mW | 0.3173 |  |  | met |
| model_agreement | at most 0.25 LSB | 0.0036 (worst of seeds 1 and 2) |  |  | met |
| decoder_bench | at most 0 | 0 |  |  | met |
| decoder_reset | at most 0 | 0 |  |  | met |
| flow_setup | at least 0 ns | 8.863 |  |  | met |
| flow_hold | at least 0 ns | 0.0879 |  |  | met |
| flow_route | at most 0 | 0 |  |  | met |
| dnl_low_mismatch | at most 0.25 LSB | 0.1314 (worst of 30 seeds, model) |  |  | stretch, met |
| glitch | at most 5 pV s | 1.224 | 1.633 | 0.6538 | stretch, met |
| dnl_mid (project) | at most 0.5 LSB | 0.001127 | 0.0009533 | 0.001413 | met |
| inl_mid (project) | at most 1.0 LSB | 0.001463 | 0.001277 | 0.001743 | met |
| ratio_high_mid (project) | 1.98 to 2.02 | 2.0009 | 2.0015 | 1.9984 | met |
| ratio_mid_low (project) | 1.98 to 2.02 | 1.9998 | 2.0001 | 1.9945 | met |
| range_settle (project) | at most 1500 ns | 1200.4 | 1200.7 | 1250.5 | met |
| fall_tail (project) | at most 0.09 LSB | 0.03865 | 0.07269 | 0.02605 | met |
| cout (project) | at most 0.75 pF | 0.2874 | 0.2791 | 0.3809 | met |
| model_dnl_high (project) | at most 0.5 LSB | 0.0006064 |  |  | met |
| model_dnl_mid (project) | at most 0.5 LSB | 0.00039 |  |  | met |
| model_dnl_low (project) | at most 0.5 LSB | 0.0003088 |  |  | met |
| model_inl_high (project) | at most 1.0 LSB | 0.000913 |  |  | met |
| model_inl_mid (project) | at most 1.0 LSB | 0.0004381 |  |  | met |
| model_inl_low (project) | at most 1.0 LSB | 0.0003066 |  |  | met |
| model_fs_ratio (project) | 3.96 to 4.04 | 4.0010 |  |  | met |
| model_ratio_high_mid (project) | 1.98 to 2.02 | 2.0007 |  |  | met |
| model_ratio_mid_low (project) | 1.98 to 2.02 | 1.9998 |  |  | met |

signoff words every row as "met on the schematic", because the bias generator and the latch stay schematics. Every linearity, ratio, settling, glitch and function figure above was simulated with the five drawn blocks extracted. The static sweep holds each code 60 ns without the threshold net, and its held levels lie within 0.0030 LSB of DC operating points of the 400 mV and the 100 mV ranges at tt and within 0.0028 LSB at ss_cold (`make dc-points` on commit a95e80b, section 1.1 of the failure notes). The 200 mV range has a sweep of its own (`linearity_mid`), which then holds codes 255 and 0 of the 400 mV and the 100 mV ranges, so that one run holds the three full scales of its two ratios. The row `fall_tail` reads code 1 of the 100 mV range 98 ns after the fall from code 255, where the 5 pF net's own pole leaves up to 0.054 LSB at ss_cold and the rest is the recovery of vsh (section 1.25 of the failure notes). The table below gives that level on each range at each corner, from the CI run of section 2.1, and on the 400 mV and the 100 mV ranges from `signoff sim` of the function bench on the sources of commit a779054, before the vsh branch was widened from 3.1 uA to 25 uA.

| code 1 after the fall from 255 (LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 400 mV range, 25 uA vsh branch | 0.0258 | 0.0570 | 0.0129 |
| 200 mV range, 25 uA vsh branch | 0.0300 | 0.0620 | 0.0173 |
| 100 mV range, 25 uA vsh branch | 0.0387 | 0.0727 | 0.0261 |
| 400 mV range, 3.1 uA vsh branch (a779054) | 0.0491 | 0.0737 | 0.0438 |
| 100 mV range, 3.1 uA vsh branch (a779054) | 0.1260 | 0.1347 | 0.1407 |

The row `cout` holds the capacitance on out under the 0.75 pF that the planned 10-bit mode needs (sections 4.3 and 10.3 of the architecture). Sections 1.1, 1.20 and 1.22 of the failure notes compare the rows with those of earlier runs. The mismatch draws of this run differ from those of earlier CI runs, because the drawn mirror changed the netlist ahead of the array (section 1.22 of the failure notes).

The model rows marked as the project's are held by `signoff/puflin.toml` itself, on the model with its blocks characterised at DC. The decoder rows judge the RTL in Icarus and the routed decoder at the slow and fast libraries. The stretch rows are printed and gate nothing. The datasheet gives these results with the timing, power, noise, area, model and crossing runs, and its plots, and names every run that comes from older sources than the CI run.

The benches also print figures that no row bounds. The table below gives those of the same run, the driver's from `signoff/switch_driver.toml` in that run.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| range change, 400 mV to 200 mV, to 0.5 LSB (ns) | 468.8 | 650.4 | 950.2 | range_change |
| range change, 200 mV to 100 mV (ns) | 750.4 | 750.5 | 1150.4 | range_change |
| range change, 100 mV to 400 mV (ns) | 1200.4 | 1200.7 | 1130.1 | range_change |
| range change, 400 mV to 100 mV (ns) | 850.4 | 850.4 | 1250.5 | range_change |
| range change, 100 mV to 200 mV (ns) | 751.4 | 800.6 | 900.2 | range_change |
| range change, 200 mV to 400 mV (ns) | 721.9 | 657.9 | 822.7 | range_change |
| range change, 400 mV to 200 mV, whole circuit (ns) | 469.5 | 750.4 | 950.1 | function |
| range change, 200 mV to 100 mV, whole circuit (ns) | 750.4 | 750.5 | 1150.4 | function |
| vsh at out = 0.5 V, 1.08 V, 0 C (V) | 0.624 | 0.580 | 0.671 | headroom |
| MSB cell common node, same point (V) | 0.547 | 0.596 | 0.522 | headroom |
| unit source Vds / Vdsat of its replica, same point (V) | 0.271 / 0.177 | 0.270 / 0.179 | 0.270 / 0.176 | headroom |
| cascode Vds / Vdsat of its replica, same point (V) | 0.261 / 0.123 | 0.214 / 0.123 | 0.287 / 0.122 | headroom |
| on switch Vds, same point (V) | 0.047 | 0.096 | 0.022 | headroom |
| 400 mV range full scale (V) | 0.400 | 0.438 | 0.364 | step |
| switch gate crossing, fraction of vsh | 0.13 | 0.01 | 0.27 | driver |
| switch-off gate rise, 10 % to 90 % (ns) | 1.08 | 10.9 | 0.41 | driver |

Range settling stays within the 1.5 us that the design allows for it at every corner, and the project's row `range_settle` holds the slowest of the six changes there. It is measured on the dump net of the core alone, because out holds code 0 during the range change. It is the time of the last clock edge whose feedthrough leaves the 0.5 LSB band, so it moves in steps of 50 ns (sections 1.8, 1.19 and 1.20 of the failure notes). The slowest change is 100 mV to 400 mV at tt and ss_cold and 400 mV to 100 mV at ff_hot. The function bench visits the ranges from the coarsest, and its two changes read within 1 ns of the core alone, except the change from the 400 mV to the 200 mV range at ss_cold, which it reads at 750.4 ns against 650.4 ns, two clock edges later. The Vdsat of the unit and of the cascode are read on replica devices of the headroom bench, because the devices of a drawn block are renumbered, and each replica's gate, source and drain follow the device that it stands for. The switch-off edge misses the 1 ns that the first plan gave it at tt and ss_cold. That aim was withdrawn, because the settling and glitch rows that it served are met at every corner (section 1.3 of the failure notes).

### 2.1 Run

The figures of sections 2 and 2.2 that name the CI run come from `bash .ci/run` on a clean clone of commit a95e80b, with the steering array, the drivers and the load drawn. All six configurations ended in `SIGNOFF PASS`, and the run exited 0 after 32.3 minutes on 8 cores and 208.0 CPU minutes of all its processes, still over the 200 CPU minutes and 30 minutes of section 4.6 of the architecture, so the overrun stays in `signoff/pending`. ngspice's analysis time summed to 197.1 minutes over 87 runs, 85.1 of them the 30 mismatch runs. With the steering drawn, against the CI run of commit 1411565 with it schematic, settling read 65.57, 72.47 and 60.00 ns at tt, ss_cold and ff_hot (65.74, 72.69 and 60.45), the glitch area 1.224, 1.633 and 0.654 pV s (0.781, 1.618 and 0.555), and the function error 0.0387, 0.0727 and 0.0396 LSB (0.0435, 0.0780 and 0.0361). `make dc-points` on commit a95e80b read the held levels within 0.0030 LSB of DC at tt and 0.0028 LSB at ss_cold. The text below, written for the CI run of commit c1136e0, is kept for the earlier circuit. The figures of section 2 came from `bash .ci/run` on a clean clone of commit c1136e0, with an empty HOME and the locked limits beside it, and with nothing else running on the machine. `signoff/unit_array.toml`, `signoff/ref_mirror.toml` and `signoff/puflin.toml` all ended in `SIGNOFF PASS`, and the run exited 0 after 34.2 minutes on 8 cores and 220.6 CPU minutes of all its processes (user and system time from `/usr/bin/time`). That is over the 30 minutes and 200 CPU minutes that CI must meet (section 4.6 of the architecture), and the overrun is listed in `signoff/pending` with each bench's figure (section 1.28 of the failure notes). ngspice's own analysis time, which is elapsed time (section 1.23 of the failure notes), summed to 207.0 minutes over the 87 runs that report it, of which the 30 mismatch runs took 88.3. Section 4 gives each run's share. The faults check of `signoff/puflin.toml` caught all three of its planted faults, and each drawn block's configuration caught its LVS fault. A second clean-clone run of commit 5311ce5, whose circuit, benches and configurations are those of c1136e0 with the dc_points and noise decks mended and a leakage bench added outside CI, gave the same value of every row to every printed digit, ended in `SIGNOFF PASS` for the three configurations, and took 32.2 minutes and 213.9 CPU minutes, so the overrun holds in both runs. The runs outside CI in sections 2.4 to 2.8 were made on earlier sources, which each names, and were not made again on the three-range circuit with the drawn mirror.

### 2.2 Drawn blocks

The unit array, the reference mirror, the steering array, the switch driver and the load are drawn, and every bench simulates their extractions. The bias generator is still a schematic, and the wiring between the blocks is estimated in `spice/puflin_core.spice` until a drawn core joins them. The steering cells were first made one leaf, `steer_array`, with the devices of the schematic cells unchanged (commit 0f8cb03). One `signoff sim` of every bench of CI at tt on that commit, seeds included, gave every figure of the CI run of commit 1411565 to every printed digit, except those of `model_blocks`, which moved by at most 0.0001 LSB, because its block deck now takes each cell's current from the cell's drain line. The cells were drawn after that.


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

`layout/ref_mirror.tcl` draws the reference mirror in Magic from the same generator and the same unit, and `make layout` writes `build/layout/ref_mirror.gds` after the array. The 128 unit stacks sit in an 8 by 16 grid at the array's pitch inside a ring of 52 dummies. The low group takes every position whose row and column add up to an even number, and the always-on and middle groups alternate in pairs of columns along each row, with the phase flipped between the upper and lower halves. The map is point-symmetric about the centre, so each group's centroid is the centre, and `make layout` prints a centroid offset of 0.000 um for all three and a ratio error of 0.0000 % for a linear gradient in x or y and for a bowl. Each group's cascode and range switch is one generator device below the grid, drawn with 4, 4 and 8 fingers of 20.8 um (cascodes) and of 8 um (switches), in one row with the cascode of each group strapped straight to its switch. The two range buffers sit at the bottom edge, where the eight ports are labelled on Metal3.

`signoff/ref_mirror.toml` signs the mirror off as a block of kind analog at the three corners. In the CI run of section 2.1 it had zero errors in the kit's KLayout DRC deck, an LVS match by netgen (142 devices and 8 ports), capacitance-only extraction with 820.6 fF of wiring, and its two rows met. The rows read the mirror alone, one copy a range, each with its own bias generator and 25 uA, and the current of a replica segment of eight units and its cascode into 0.3 V, so the ratios compare the three groups against each other on the extracted mirror. The table below gives them.

| ratio of segment currents | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 400 mV over 200 mV range (`mirror_ratio_high_mid`) | 1.98 to 2.02 | 2.0017 | 2.0023 | 1.9992 |
| 200 mV over 100 mV range (`mirror_ratio_mid_low`) | 1.98 to 2.02 | 2.0003 | 2.0007 | 1.9950 |

The fault `mirror_group` (`tests/faults/mirror_group.patch`) draws one unit of the middle group onto the drain node of the low group, and LVS fails on it. The mirror measures 114.05 um by 114.86 um, 13,100 um2. Its extracted netlist holds 220 devices with no `m`: the 128 units, each its own instance (32 with their drain on the always-on group's node, 32 on the middle group's and 64 on the low group's), the 52 dummies with all four terminals on vdda, 16 cascode fingers, 16 switch fingers and the 8 buffer devices. Magic extracts every finger as a device of its own, so the group devices have few wide fingers (section 1.27 of the failure notes). The picture below was made by `make layout-png`.

![reference mirror](doc/ref_mirror_layout.png)

`layout/steer_array.tcl` draws the 34 cascodes and switch pairs in one row, in the order of the unit array's drain trunks (t1 to t31, then b2, b1 and b0), at a pitch of 3.3 um. Each cell has its cascode above and its switch pair below, with the out switch left and the dump switch right of the common node, mirror images of each other. Each cascode and each switch is one generator device for its cell. The switches have one finger of n um for a cell of n units and the cascodes 2.6n um, where the segments' cascodes are two fingers of 10.4 um, because the kit's model gives a finger wider than about 12 um a larger Vsg, and one finger of 20.8 um left the binary cells' units 25 mV more Vds than the segments' (section 1.29 of the failure notes). Out and dump are two Metal2 buses 0.5 um wide along the whole row. Each switch's drain strap crosses both buses and has its via on its own, so both sides of a pair see the same wiring. vbc is a Metal1 rail over the cascode gates, and n-well tap strips above and below the row join vdda trunks at both ends. The src ports are Metal3 on the top edge, facing the array's trunks, and go and gd are Metal2 on the bottom edge.

`signoff/steer_array.toml` signs the steering array off as a block of kind analog at the three corners. In the CI run of section 2.1 it had zero errors in the kit's KLayout DRC deck, an LVS match by netgen (102 devices and 106 ports, once the two fingers of each segment cascode are merged), capacitance-only extraction with 404.6 fF of wiring, and its row met. The row `steer_cout` reads the capacitance that the block adds on out at code 255, on the extraction alone: each drain line is fed with its cell's current on the 400 mV range, vbc and vsh sit 0.76 V and 0.44 V below vdda, dump and out are held at 0.4 V, and the figure is the imaginary part of the out current at 1 MHz over 2 pi f (10 MHz gives the same within 0.01 %). Its limit is the 0.75 pF that section 4.3 of the architecture allows the whole IP on out, less the load and the wiring between blocks. The table below gives it.

| capacitance added on out at code 255 (`steer_cout`) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| extracted steering array (pF) | at most 0.60 | 0.2729 | 0.2580 | 0.4703 |

The fault `steer_swap` (`tests/faults/steer_swap.patch`) draws the switch pair of cell t7 with out and dump exchanged, and LVS fails on it. The steering array measures 119.40 um by 27.10 um, 3,236 um2. Its extracted netlist holds 133 devices with no `m`: the 102 of the schematic, with each segment cascode as its two finger devices. The picture below was made by `make layout-png`.

![steering array](doc/steer_array_layout.png)

`layout/switch_driver.tcl` draws one switch driver with its clocked latch inside it, flat, in six columns of a PMOS above its NMOS. The latch's four columns share the vddd n-well, and the output stage's two stand in an n-well on vsh of their own, 1.8 um away. Every device has one finger at its schematic size. Metal3 tracks between the two rows carry the latch's nodes and the outputs. Both wells reach the cell's side edges, so neighbouring drivers must not abut. The core calls the extracted driver 34 times, and the two range-enable latches keep calling the clocked latch's own file (finding R12 of the design review).

`signoff/switch_driver.toml` lists the driver with its layout and the clocked latch with its schematic, so LVS builds the driver's schematic from both files and matches it against the flat layout (12 devices and 7 ports). In the CI run of section 2.1 it had zero DRC errors, 11.7 fF of wiring, and its row met. The row `driver_crossing` drives the extracted driver with 30 fF on each output from the vsh of the schematic mirror and bias generator, and bounds the crossing of go and gd at 0.40 of vsh, so that the switch that turns on conducts before the other turns off. The table below gives the bench's four figures on the extraction in that run, beside those of the schematic driver from `signoff sim signoff/switch_driver.toml driver --schematic` on the same sources.

| driver figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gate crossing, fraction of vsh (`driver_crossing`, at most 0.40), drawn / schematic | 0.131 / 0.120 | 0.008 / 0.002 | 0.269 / 0.257 |
| crossing after the clock edge (ns), drawn / schematic | 0.481 / 0.363 | 0.925 / 0.765 | 0.327 / 0.248 |
| switch-off gate rise, 10 % to 90 % (ns), drawn / schematic | 1.08 / 1.05 | 10.93 / 10.64 | 0.41 / 0.40 |
| switch-on gate fall, 90 % to 10 % (ns), drawn / schematic | 0.162 / 0.154 | 0.213 / 0.201 | 0.148 / 0.142 |

The extraction delays the crossing by about 0.1 ns and the switch-off edge by about 3 %. The fault `driver_wells` (`tests/faults/driver_wells.patch`) joins the two n-wells, and LVS fails on it with vddd and vsh shorted. The driver measures 12.40 um by 6.80 um, 84.7 um2. The picture below was made by `make layout-png`.

![switch driver](doc/switch_driver_layout.png)

`layout/load.tcl` draws the two load resistors from the kit's rppd generator (w = 2 um, l = 15.2 um) side by side, between a dummy of the same size at each end, at a pitch of 2.9 um inside a substrate tap ring on vss. The dummies' heads and every bottom head are strapped to the ring, and out and dump leave on equal Metal2 stubs, mirror images about the centre. Magic writes no EXTBlock layer over an rppd, so the script adds it to the GDS.

`signoff/load.toml` signs the load off at the three corners. In the CI run of section 2.1 it had zero DRC errors, an LVS match of 2 devices and 3 ports (signoff drops the dummies, whose terminals are all on vss), 18.3 fF of wiring, most of it on the floating resistor bodies that Magic extracts, and its row met. The row `load_match` drives 200 uA into out and dump and bounds the difference of the two resistances at 0.1 % of their mean. The extraction holds capacitance only, so the row reads the drawn w and l, and it read 0 at every corner, with each resistor at 1999.2, 2187.3 and 1820.7 Ohm at tt, ss_cold and ff_hot. The kit's mismatch libraries vary rppd, and 30 seeds spread the match from 0.004 % to 1.05 %, so the row holds the drawn geometry and takes no samples. The fault `load_short_dump` (`tests/faults/load_short_dump.patch`) draws the dump resistor 0.1 um short, which LVS passes within its 1 % and the row reads as 0.65 %. The load measures 13.10 um by 18.46 um, 244 um2, and its extracted netlist holds the two resistors and the two dummies. The picture below was made by `make layout-png`.

![load](doc/load_layout.png)

### 2.3 Crossings

`make crossings` runs the shortest bench of each block once at the crossings that the corners of CI leave out, with the supply and temperature given explicitly. The corners ss_bcs and ff_wcs are defined in `mk/crossings.toml`, outside `signoff/`, so that CI does not run them. The table below is from one run of `make -j 4 crossings` on the sources of commit b4e86b1, with the extracted unit array and the extracted reference mirror. signoff sim printed every row as met at every crossing. The full-scale ratio stays within 0.4 % of 4.00 and both ratios of the 200 mV range within 0.3 % of 2.00.

| crossing | saturation (LSB) | DNL high / mid / low (LSB) | INL high / mid / low (LSB) | fs_ratio | high / mid, mid / low | settling (ns) | vsh / MSB common node (V) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs passives | 0.0098 | 0.0040 / 0.0008 / 0.0016 | 0.0045 / 0.0018 / 0.0035 | 4.001 | 2.001, 1.999 | 74.0 | 0.623 / 0.556 |
| ff, 1.08 V, 85 C, bcs passives | 0.0188 | 0.0062 / 0.0012 / 0.0023 | 0.0068 / 0.0020 / 0.0040 | 3.989 | 1.999, 1.995 | 61.6 | 0.717 / 0.513 |
| ss MOS, bcs passives, 1.08 V, 0 C | 0.0083 | 0.0015 / 0.0010 / 0.0020 | 0.0020 / 0.0017 / 0.0035 | 4.004 | 2.002, 2.000 | 59.2 | 0.580 / 0.599 |
| ff MOS, wcs passives, 1.32 V, 85 C | 0.0079 | 0.0135 / 0.0016 / 0.0028 | 0.0138 / 0.0027 / 0.0048 | 3.985 | 1.999, 1.995 | 78.2 | 0.954 / 0.518 |
| vdda 1.32 V, vddd 1.08 V, tt, 27 C | 0.0036 | 0.0015 / 0.0010 / 0.0021 | 0.0021 / 0.0020 / 0.0041 | 4.001 | 2.001, 2.000 | 65.7 | 0.873 / 0.556 |
| vdda 1.08 V, vddd 1.32 V, tt, 27 C | 0.0092 | 0.0025 / 0.0008 / 0.0016 | 0.0029 / 0.0016 / 0.0033 | 4.002 | 2.001, 2.000 | 65.9 | 0.637 / 0.539 |

The saturation column and the vsh column are from the headroom bench with out forced to 0.5 V, and the 200 mV columns from the linearity_mid bench. At ss MOS with bcs passives, vsh sits 19 mV below the common node of the MSB cell at out = 0.5 V, so the off switch sees 19 mV of forward Vsg, the same thin margin as at ss_cold. The slowest settling is the ff MOS with wcs passives case (78.2 ns), whose 2.22 kOhm load is the hot wcs case of finding R10 of the design review. Each run took 0.6 to 0.8 CPU minutes for the headroom bench, 4.9 to 6.7 for the linearity bench, 2.8 to 3.8 for the linearity_mid bench and 1.2 to 1.6 for the step bench (user and system time of `signoff sim`), with four crossing runs and up to three other simulations side by side.

`make function-split` runs the function bench once at the two split supplies of finding R6 of the design review, with the options of CI. On the sources of commit b3d7c02, with the three ranges and the drawn mirror, it read a worst level error of 0.0445 LSB with vdda at 1.32 V and vddd at 1.08 V, and 0.0424 LSB with vdda at 1.08 V and vddd at 1.32 V, both at code 1 of the 100 mV range, with 9.9 and 11.8 CPU minutes. The split supplies once stopped with "timestep too small" on an earlier circuit (section 1.21 of the failure notes).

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

`make step-late` runs the step of the step bench 1 us later. On the sources of commit 2a033a7 it settled in 65.764, 72.691 and 60.429 ns at tt, ss_cold and ff_hot, against 65.763, 72.690 and 60.429 ns from the step bench in the CI run of commit 8d93b24, whose circuit is the same. The settling time therefore does not depend on how long the circuit had run (section 1.24 of the failure notes).

### 2.6 100 mV range over the mismatch run

CI sweeps the 400 mV range alone over the 30 mismatch seeds, because the one binding row over mismatch reads that range, and it reads the stretch row `dnl_low_mismatch` on the real-number model with the extracted blocks characterised at DC at the same seeds (section 4.6 of the architecture). `make mismatch-low` sweeps the 100 mV range on transistors at those seeds, with the rules of the linearity bench, and runs the model beside it. The table below is from one run on the sources of commit 3689b84, with three runs side by side.

| view | worst \|DNL\| of 30 seeds, 100 mV range | seed | least of 30 seeds |
|---|---|---|---|
| transistors with the extracted array (`mismatch_low`) | 0.1920 LSB | 11 | 0.0516 LSB |
| model on the extracted blocks characterised at DC (`model_blocks`) | 0.1588 LSB | 25 | 0.0634 LSB |

Both meet the stretch limit of 0.25 LSB. The run was not made again with the third range and the drawn blocks, with which the model read 0.1314 LSB at worst over the same seed numbers in the CI run of section 2.1, from other draws because the netlist ahead of the array changed (section 1.22 of the failure notes). The model characterises the blocks alone, whose netlist draws its mismatch apart from that of the core, so a seed of the model and the same seed of the transistor sweep are two different samples, and the two columns compare as the worst of two sets of 30, not seed by seed (section 8.1 of the datasheet). The transistor sweep took 2.92 minutes a seed on average and 3.62 at most, from ngspice's analysis time, which is elapsed time and ran with up to nine runs on the 8-core machine.

### 2.7 Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the output noise is an estimate from `.noise` of the core at a static code with the clock held low (`make noise`), integrated from 1 Hz to 1 GHz. It covers the static level and not the clock feedthrough. The table below gives it in uV rms, in LSB of its range and in LSB10, a quarter of that LSB, which is the step of the 10-bit mode that the architecture plans. The LSB of each corner is that of the power-up run of section 2.4. The runs were made on the sources of commit 3689b84.

| range and code | tt (uV / LSB / LSB10) | ss_cold | ff_hot |
|---|---|---|---|
| 400 mV, code 128 | 63.4 / 0.040 / 0.16 | 64.5 / 0.038 / 0.15 | 63.8 / 0.045 / 0.18 |
| 400 mV, code 255 | 90.2 / 0.058 / 0.23 | 94.1 / 0.055 / 0.22 | 87.6 / 0.061 / 0.25 |
| 100 mV, code 128 | 44.0 / 0.112 / 0.45 | 44.0 / 0.103 / 0.41 | 45.5 / 0.127 / 0.51 |
| 100 mV, code 255 | 55.6 / 0.142 / 0.57 | 56.7 / 0.132 / 0.53 | 56.2 / 0.157 / 0.63 |

Flicker noise of the unit sources dominates, and the kT/C noise of 5 pF alone is 28.8 uV. One LSB10 of the 100 mV range at full scale is therefore only 1.6 to 1.9 times the DAC's own rms noise, and one LSB10 of the 400 mV range 4.0 to 4.5 times.

### 2.8 Latch timing and the decoder's constraints

The decoder's registers launch on the rising edge, and the switch driver latches open on the falling edge and close on the rising edge, so the decoder's outputs must settle a setup time before the falling edge and hold a hold time past the rising edge at the latches. `make latch-timing` measures both on one latch in its driver, with the other latches on the 25 fF clk wire, d fed through 200 Ohm with 0.5 ns edges and 20 fF, and a bisection of the offset of d from each edge down to 3 ps. Setup is the latest change of d for which the switch still moves within 10 % of its delay, and hold the earliest change of d that leaves q within 10 % of vddd. The table below is from one run on the sources of commit 7f95552, whose circuit is that of 3689b84 with one range latch, with 3.6 and 3.8 CPU minutes. `make latch-timing` on the drawn driver of commit a95e80b, with the two range latches of the three-range core on the clk wire, read a setup of 0.023 ns and a hold of 0.274 ns at ss_cold and a setup of 0.198 ns and a hold of 0.253 ns at ff_hot. The output delays below were not set again from these figures, and `signoff/pending` lists the item.

| figure (ns) | ss_cold | ff_hot |
|---|---|---|
| setup to the falling edge, d rising / falling | 0.035 / -0.036 | 0.228 / 0.094 |
| hold after the rising edge, d rising / falling | 0.238 / 0.042 | 0.182 / 0.183 |
| clk wire delay | 0.020 | 0.028 |
| falling edge to switch on, d rising / falling | 0.332 / 0.445 | 0.148 / 0.212 |

`flow/constraint.sdc` sets the output delays from the worse corner of each, with the wire delay added and counted from the clock port, because the latches take clk from the pin and not from the decoder's clock tree: 0.26 ns before the falling edge and -0.27 ns against the rising edge. The flow meets them with 8.863 ns of setup slack and 0.0879 ns of hold slack in the CI run of section 2.1, after its own repair inserted hold delay cells (140 cells, 1,725.5 um2 of cells in a 9,435.2 um2 die). The decoder registers the code and the two range enables, ten flip-flops in all, and the worst setup path is still the asynchronous reset. The 0.5 ns edges are slower than the decoder's own outputs, so the figures lie on the safe side. The transistor-level decoder of the benches has neither the clock tree nor those hold cells.

## 3 Use

Two commands cover normal work:

| command | what it does |
|---|---|
| `make sim` | builds the decoder netlist, the stimulus files and the layout, then runs each bench once at tt, one worker a bench, and prints the wall and CPU minutes of each |
| `make test` | what CI runs: pytest on the measurement code, then `signoff run` on `signoff/puflin.toml`, with the five drawn blocks' configurations (`signoff/load.toml`, `signoff/switch_driver.toml`, `signoff/steer_array.toml`, `signoff/unit_array.toml` and `signoff/ref_mirror.toml`) on one core each beside it |

The runs below are made by hand, outside CI. Their figures are given in section 2, in the datasheet or in the failure notes.

| command | what it does |
|---|---|
| `make layout`, `make layout-png` | draws the five drawn blocks, and their pictures in `doc/` |
| `make crossings` | headroom, linearity, linearity_mid and step benches at the six crossings |
| `make function-split` | the function bench at the two split supplies |
| `make mismatch-low` | the static sweep of the 100 mV range over the 30 mismatch seeds of CI, beside the model on the blocks characterised at DC at the same seeds |
| `make latch-timing` | setup and hold of the clocked latch in its driver, and the delay of the clk wire, at ss_cold and ff_hot, for the decoder's output delays |
| `make power-up` | the power-up run at tt, ss_cold and ff_hot |
| `make dc-points` | held levels of the linearity bench against DC operating points of the 400 mV and the 100 mV ranges at tt (`DCPOINTS_CORNER=ss_cold` for ss_cold) |
| `make cout`, `make driver`, `make step-late` | capacitance on out at the three corners as CI runs it, one driver's edges, the step 1 us later |
| `make range-change` | the six range changes on the core alone at the three corners, as CI runs them |
| `make noise` | output noise of the core from `.noise` at codes 128 and 255 of the 400 mV and the 100 mV ranges |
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

The table below gives each bench of CI with its budget from section 4.6 of the architecture and its CPU minutes a run. The CI column is ngspice's analysis time in the CI run of commit a95e80b (section 2.1), which ran one simulation a core, except the headroom, cout, model_blocks and flow entries, which are from the CI run of commit c1136e0, given for tt, ss_cold and ff_hot in that order where a bench runs at all three. The flow counts its own tools.

| bench | what it does | figures | budget (CPU minutes) | CI |
|---|---|---|---|---|
| linearity | `.tran` of the core only at static points, clk low, each code held 60 ns in a reflected Gray order on the 400 mV and the 100 mV ranges, backward Euler, no threshold net | dnl_high_lsb, inl_high_lsb, dnl_low_lsb, inl_low_lsb, fs_ratio | 6 | 6.6, 7.1, 6.3 |
| linearity_mid | the same on the 200 mV range, then codes 255 and 0 of the 400 mV and the 100 mV ranges | dnl_mid_lsb, inl_mid_lsb, ratio_high_mid, ratio_mid_low | 3 | 3.0, 3.3, 2.6 |
| mismatch | the same on the 400 mV range alone, seeds 1 to 30 at tt | dnl_high_lsb, inl_high_lsb, fs_high_v | 2.8 each | 2.2 to 3.4 each, 85.1 for all 30 |
| headroom | `.dc` of out forced 0 to 0.5 V on two cores at codes 0 and 255, 400 mV range, with replica devices for the Vdsat readings | droop_lsb, vsh_v, com_msb_v, stack Vds and Vdsat | | 0.4, 0.4, 0.5 |
| cout | `.ac` of the core at code 255 with a test current into out and no threshold net | cout_pf | | seconds |
| step | `.tran` of the whole circuit, code 0 to 255 at 10 MHz | settle_ns, power_mw | 2 | 1.0, 1.0, 1.1 |
| function | `.tran` of the whole circuit, 13 codes on the 400 mV range, then 16 periods at code 0 and 13 codes on the 200 mV range, then the same on the 100 mV range | worst_error_lsb, fall_error_high_lsb, fall_error_mid_lsb, fall_error_low_lsb, range_settle_high_to_mid_ns, range_settle_mid_to_low_ns | 8 | 11.1, 10.3, 11.8 |
| range_change | `.tran` of the core alone at 10 MHz, code 0, the six range changes with 16 periods each | range_settle_OLD_to_NEW_ns of each, range_settle_ns | 3 | 4.2, 4.7, 4.7 |
| glitch | `.tran` of the whole circuit, 0 to 255, then 127 to 128 and back | area_pvs | 2.3 | 2.4, 2.3, 2.7 |
| array_spread | `.op` of the extracted array alone, every drain line held 0.3 V below vdda (`signoff/unit_array.toml`) | max_spread_pct, unit_ua | | seconds at each corner |
| mirror_ratio | `.op` of three extracted mirrors, one a range, each with its own bias generator and a replica segment into 0.3 V (`signoff/ref_mirror.toml`) | ratio_high_mid, ratio_mid_low | | seconds at each corner |
| model, seeds 1 and 2 | one `.tran`, then Icarus: the linearity sweep of the core on the three ranges, then its cells characterised in the same circuit, the model over the three ranges, and the two INL curves compared | inl_error_lsb, the model's and the transistors' DNL, INL and ratios | 9 | 11.0 and 10.8 (tt) |
| model_blocks | `.dc`, then Icarus: the blocks alone with every cell's drain line through its own ammeter and out forced, two DC points of each range, and the model, at tt and at seeds 1 to 30 | the model's DNL, INL and ratios | 0.2 | at most 0.07 each, 0.7 for all 31 |
| decoder | Icarus: self-checking testbench and reset test of the RTL (`tb/run_decoder.tcl`) | failures, unknown_outputs | | seconds |
| flow | the decoder through the kit's stock OpenROAD flow, then slack at the slow and fast libraries with a 5 % derate (`flow/run_flow.tcl`) | setup_slack_ns, hold_slack_ns, route_violations, area_um2 | | 4.9 (296 s of CPU) |

Seven of the runs are over their budgets, and CI as a whole is over its 200 CPU minutes, which `signoff/pending` lists with these figures. The function, range_change and model runs grew most, with the third range (section 1.28 of the failure notes). The glitch run needs `cshunt=1e-16` to finish at every corner, and a 2 ns maximum step would cut its cost but move the glitch area by 7.5 % at ss_cold (section 1.26 of the failure notes). The linearity bench is a transient rather than a `.dc` sweep, because a `.dc` sweep through the switch drivers needed gmin stepping at every code (section 1.1 of the failure notes). It holds the codes of each range in a reflected Gray order, so each step moves one driver, with backward Euler and no threshold net. Its held levels agree with DC operating points within 0.0030 LSB at tt and 0.0028 LSB at ss_cold (`make dc-points` on commit a95e80b). A code costs about 15 time points and 51 Newton iterations, half of them the switching of the steering cells (sections 1.17 and 1.18 of the failure notes).

The benches below are run by make targets outside CI and read by no row.

| bench | analysis | what it does | figures |
|---|---|---|---|
| dc_points | .op | core at codes 0, 1, 127, 128, 254 and 255 of the 400 mV and the 100 mV ranges | out_high_CODE_v, out_low_CODE_v |
| power_up | .tran | whole circuit from 0 V supplies, then three codes on the 400 mV and the 100 mV ranges | level and settling time of each step |
| driver | .tran | one switch driver with 30 fF loads on the vsh of its own bias generator | crossing_frac, crossing_ns, rise_ns, fall_ns |
| latch_timing | .tran | the clocked latch in its driver, with the other 35 latches on the clk wire, bisecting the offset of d from each clk edge (`make latch-timing`) | setup_ns, hold_ns, clk_wire_ns, delay_rise_ns, delay_fall_ns |
| mismatch_low | .tran | the linearity sweep of the 100 mV range alone over the 30 mismatch seeds (`make mismatch-low`, `mk/mismatch_low.toml`) | dnl_low_lsb, inl_low_lsb, fs_low_v |
| step_late | .tran | the step bench with the step 1 us later | settle_ns |
| noise | .noise | core at codes 128 and 255 of the 400 mV and the 100 mV ranges, clk low, 1 Hz to 1 GHz (`make noise`) | noise_RANGE_CODE_uv, spot_RANGE_CODE_nv |
| model_blocks, 300 seeds | as above | the model's mismatch record (`make model-record`) | the model's DNL, INL and ratios of each seed |

## 5 Repository

| folder | contents |
|---|---|
| `spice/` | one block a file: ref_mirror, bias_gen, unit_array (written by `make_unit_array.tcl`), steer_array, cell_array, clocked_latch (used by the drivers and the two range-enable latches), switch_driver, load, puflin_core, puflin |
| `layout/` | the Magic scripts of the unit array, the reference mirror, the steering array, the switch driver and the load |
| `rtl/` | the thermometer decoder with registered inputs in SystemVerilog |
| `model/` | the real-number model of the whole DAC in SystemVerilog |
| `tb/` | the decoder's self-checking testbench and reset test, the model's code sweep, and the script that runs the decoder benches |
| `flow/` | Yosys script and netlist writer that turn the decoder into kit standard cells with wire-load estimates, and the OpenROAD flow configuration and run script |
| `benches/` | ngspice decks and their stimulus files (written by `tools.stimulus`, `tools.sweep` and `tools.power_up`) |
| `tools/` | measurement code run as each deck's post script, the model bench, the crossing, DC-point and model-record tables, and the datasheet plots |
| `tests/` | pytest tests of `tools/`, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `mk/` | make fragments: decoder, logic benches, flow, layout, DC points, model record, plots, runs outside CI and the crossing corners |
| `doc/` | datasheet with its plots, design review table, design failure notes and the layout pictures |
