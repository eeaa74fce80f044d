================
puflin datasheet
================

1 Description
=============

puflin is an 8-bit current-steering DAC with three full-scale ranges on the
IHP SG13G2 low-voltage devices. It sets the discriminator threshold and the
test-charge step of a photon-counting X-ray readout chip. A reference mirror
whose ratio switches 1:2:4 scales the unit current, so one array of 255 unit
sources gives a 400 mV range for calibration scans, a 200 mV middle range and
a 100 mV range near the noise floor. The output current flows into an on-chip
2 kOhm rppd resistor that drives the 5 pF threshold net. Every figure in this
datasheet is untrimmed.

The 5 MSBs drive 31 thermometer segments of 8 units and the 3 LSBs drive
binary cells of 4, 2 and 1 units. Each cell is a cascoded PMOS source with a
differential PMOS switch that steers its current to ``out`` or to ``dump``,
and ``dump`` sinks into an equal rppd resistor. The range is set by the number
of unit stacks in the reference diode, each identical to an array unit, so
the ratios are ratios of device counts. 32 stacks are always on, 32 more join
them on the 200 mV range, and 64 more on the 100 mV range. Each group has
its own cascode and range switch, and the mirror is drawn with the three
groups interleaved about the centre of its grid.

The bias generator copies the unit current into two diode branches. The vbc
branch carries 3.1 uA and sets the cascode gates. The vsh branch carries
25 uA, eight times the copy's current, through a diode eight times as wide,
so vsh, the off level of the switch gates, sits one PMOS Vsg below vdda as
it would at 3.1 uA but with one eighth of the impedance. Every code change
draws the charge of the rising switch gates from vsh, and the stiff diode
brings vsh back within about 50 ns of a full-scale change. The copy switches
with the mirror's groups, four units on the 400 mV range, eight on the 200 mV
range and sixteen on the 100 mV range, so both branches carry the same
current on every range.

1.1 Block diagram
-----------------

The signal path is shown below.

.. code-block:: text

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

The decoder registers the code and the two range enables on the rising clock
edge and decodes the code after its registers, so its thermometer lines may
glitch just after that edge, while the switch-driver latches hold. The
latches, built from a transmission gate and a keeper, are transparent while
the clock is low, so every switch moves on the falling edge, the update edge.
Each enable passes through a latch of the same kind and a vdda buffer to its
group of range switches, so the mirror changes on the update edge too.

2 Ports and operating conditions
================================

The top cell ``puflin`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 56

   * - port
     - direction
     - level
     - function
   * - vdda
     - supply
     - 1.08 to 1.32 V
     - reference, bias, array and load
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - decoder and switch drivers, independent of vdda
   * - vss
     - ground
     - 0 V
     - common ground and substrate
   * - iref
     - input
     - about vdda - 0.6 V
     - 25 uA drawn out of the pin
   * - range[1:0]
     - input
     - vddd logic
     - 01 selects the 400 mV range, 10 and 11 the 200 mV range, 00 the 100 mV
       range, sampled on the rising edge of clk
   * - code[7:0]
     - input
     - vddd logic
     - binary code, sampled on the rising edge of clk
   * - clk
     - input
     - vddd logic
     - 10 MHz
   * - rst_n
     - input
     - vddd logic
     - asynchronous reset of the decoder to code 0 on the 400 mV range
   * - out
     - output
     - 0 to 0.44 V
     - threshold net, 5 pF outside the IP

A system that ties range[1] low sees a dual-range DAC, with range[0] high for
the 400 mV range and low for the 100 mV range.

The IP is specified over the conditions below. The corners of the results
table combine them as given.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - corner
     - MOS
     - supplies
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - 0 C
     - wcs
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - bcs

3 Results
=========

The table below gives every row of the specification and of the project with
its limit and its figure at each corner, with the netlist that the figure
comes from. The unit array, the reference mirror, the steering array, the
switch driver and the load are drawn, and every transistor bench simulates
their extracted netlists (capacitance only). The bias generator and the
clocked latch of the two range enables are transistor schematics with junction
areas, the wiring between the blocks is estimated, and the decoder is
synthesised onto the kit's standard cells. Mismatch rows take the worst of
their 30 fixed seeds at tt. The specification's rows read the 400 mV and the
100 mV ranges, and the project holds the 200 mV range to the same DNL and INL
limits and each of its two full-scale ratios to 2.00 within 1 %. Every figure
and status comes from the CI run of section 3.1.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 9 9 18 8

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - from
     - status
   * - function_tt
     - at most 1.5 LSB
     - 0.03865
     - 
     - 
     - five drawn blocks extracted
     - met
   * - function
     - at most 1.5 LSB
     - 0.03865
     - 0.07269
     - 0.03964
     - five drawn blocks extracted
     - met
   * - dnl_high
     - at most 0.5 LSB
     - 0.002536
     - 0.003004
     - 0.003552
     - five drawn blocks extracted
     - met
   * - dnl_low
     - at most 0.5 LSB
     - 0.001996
     - 0.001665
     - 0.002226
     - five drawn blocks extracted
     - met
   * - inl_high
     - at most 1.0 LSB
     - 0.001804
     - 0.002304
     - 0.002978
     - five drawn blocks extracted
     - met
   * - inl_low
     - at most 1.0 LSB
     - 0.002775
     - 0.002507
     - 0.003426
     - five drawn blocks extracted
     - met
   * - inl_mismatch_high
     - at most 1.5 LSB
     - 0.1652 (worst of 30 seeds)
     - 
     - 
     - five drawn blocks extracted, 400 mV range alone
     - met
   * - fs_ratio
     - 3.92 to 4.08
     - 4.0010
     - 4.0029
     - 3.9847
     - five drawn blocks extracted
     - met
   * - saturation (1.08 V, 0 C)
     - at most 0.25 LSB
     - 0.009291
     - 0.00893
     - 0.01373
     - five drawn blocks extracted
     - met
   * - settling
     - at most 100 ns
     - 65.57
     - 72.47
     - 60.00
     - five drawn blocks extracted
     - met
   * - power
     - at most 0.6 mW
     - 0.3173
     - 
     - 
     - five drawn blocks extracted
     - met
   * - model_agreement
     - at most 0.25 LSB
     - 0.0036 (worst of seeds 1 and 2)
     - 
     - 
     - model and five drawn blocks extracted
     - met
   * - decoder_bench
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - decoder_reset
     - at most 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - flow_setup
     - at least 0 ns
     - 8.863
     - 
     - 
     - routed decoder, slow library
     - met
   * - flow_hold
     - at least 0 ns
     - 0.0879
     - 
     - 
     - routed decoder, fast library
     - met
   * - flow_route
     - at most 0
     - 0
     - 
     - 
     - routed decoder
     - met
   * - dnl_low_mismatch
     - at most 0.25 LSB
     - 0.1314 (worst of 30 seeds, model)
     - 
     - 
     - model, extracted blocks at DC
     - stretch, met
   * - glitch
     - at most 5 pV s
     - 1.224
     - 1.633
     - 0.6538
     - five drawn blocks extracted
     - stretch, met
   * - dnl_mid (project)
     - at most 0.5 LSB
     - 0.001127
     - 0.0009533
     - 0.001413
     - five drawn blocks extracted
     - met
   * - inl_mid (project)
     - at most 1.0 LSB
     - 0.001463
     - 0.001277
     - 0.001743
     - five drawn blocks extracted
     - met
   * - ratio_high_mid (project)
     - 1.98 to 2.02
     - 2.0009
     - 2.0015
     - 1.9984
     - five drawn blocks extracted
     - met
   * - ratio_mid_low (project)
     - 1.98 to 2.02
     - 1.9998
     - 2.0001
     - 1.9945
     - five drawn blocks extracted
     - met
   * - range_settle (project)
     - at most 1500 ns
     - 1200.4
     - 1200.7
     - 1250.5
     - five drawn blocks extracted, core alone
     - met
   * - fall_tail (project)
     - at most 0.09 LSB
     - 0.03865
     - 0.07269
     - 0.02605
     - five drawn blocks extracted
     - met
   * - cout (project)
     - at most 0.75 pF
     - 0.2874
     - 0.2791
     - 0.3809
     - five drawn blocks extracted, core alone
     - met
   * - model_dnl_high (project)
     - at most 0.5 LSB
     - 0.0006064
     - 
     - 
     - model, blocks at DC
     - met
   * - model_dnl_mid (project)
     - at most 0.5 LSB
     - 0.00039
     - 
     - 
     - model, blocks at DC
     - met
   * - model_dnl_low (project)
     - at most 0.5 LSB
     - 0.0003088
     - 
     - 
     - model, blocks at DC
     - met
   * - model_inl_high (project)
     - at most 1.0 LSB
     - 0.000913
     - 
     - 
     - model, blocks at DC
     - met
   * - model_inl_mid (project)
     - at most 1.0 LSB
     - 0.0004381
     - 
     - 
     - model, blocks at DC
     - met
   * - model_inl_low (project)
     - at most 1.0 LSB
     - 0.0003066
     - 
     - 
     - model, blocks at DC
     - met
   * - model_fs_ratio (project)
     - 3.96 to 4.04
     - 4.0010
     - 
     - 
     - model, blocks at DC
     - met
   * - model_ratio_high_mid (project)
     - 1.98 to 2.02
     - 2.0007
     - 
     - 
     - model, blocks at DC
     - met
   * - model_ratio_mid_low (project)
     - 1.98 to 2.02
     - 1.9998
     - 
     - 
     - model, blocks at DC
     - met

"Five drawn blocks extracted" means that the unit array, the reference
mirror, the steering array, the switch driver and the load are their
extracted netlists and the bias generator and the range-enable latches are
transistor schematics, which signoff words as "met on the schematic". The
decoder runs as its synthesised standard-cell netlist in every whole-circuit
transient. Each drawn block reaches the benches as its flat extraction, so
the drawn switch driver carries its own clocked latch, and the two
range-enable latches of the core call the clocked latch's schematic, which
is listed as a cell of its own.

The static rows read the linearity bench, which sweeps the 400 mV and the
100 mV ranges at the three corners and holds each code 60 ns without the
threshold net (section 4). The 200 mV rows read the ``linearity_mid`` bench,
which sweeps that range with the same rules and then holds codes 255 and 0 of
the other two ranges, so that one run holds the three full scales of its
ratios. The row ``inl_mismatch_high`` reads the ``mismatch`` bench, which
sweeps the 400 mV range alone with the same rules at each of the 30 seeds.
The stretch row ``dnl_low_mismatch`` reads the real-number model on the
extracted blocks characterised at DC at each of the same 30 seeds
(``model_blocks``, section 8.1), and the transistor sweep of the 100 mV range
over those seeds is run outside CI (section 4). The row ``fall_tail`` reads
the level error of code 1 of the 100 mV range 98 ns after the update edge of
the fall from code 255 in the function bench (``fall_error_low_lsb``). The
row ``range_settle`` reads the slowest of the six range changes of the
``range_change`` bench. The row ``cout`` reads the capacitance of the IP on
out at code 255 from the ``cout`` bench, because the planned 10-bit mode
settles in 100 ns only while C_out stays under 0.75 pF.

The stretch rows are printed and gate nothing. The rows marked as the
project's are held by ``signoff/puflin.toml`` itself and are not part of the
locked limits. The model rows among them judge the model with its blocks
characterised at DC (section 8.1), whose nominal cells carry no mismatch,
and its DNL and INL stay under 0.001 LSB.

3.1 Run
-------

The figures of sections 3 to 8 that name no other run come from
``bash .ci/run`` on a clean clone of commit a95e80b with an empty HOME.
It builds the decoder netlist, the stimulus files and the layouts of the five
drawn blocks, runs the pytest tests of the measurement code, and runs
``signoff run`` on ``signoff/puflin.toml``, with the configurations of the
drawn blocks, ``signoff/load.toml``, ``signoff/switch_driver.toml``,
``signoff/steer_array.toml``, ``signoff/unit_array.toml`` and
``signoff/ref_mirror.toml``, beside it. All six ended in SIGNOFF PASS. Each
drawn block had 0 DRC errors, an LVS result of match and its planted fault
caught, and all three planted faults of ``signoff/puflin.toml`` were caught.
The whole run took 32.3 minutes on 8 cores and 208.0 CPU minutes, the user
and system time of all its processes taken by ``/usr/bin/time``, which is
over the 30 minutes and 200 CPU minutes that CI must meet. The overrun is
listed in ``signoff/pending`` (design failures, note 1.28).

The table below gives the time of each bench in that run against its budget.
For the simulations it is the "Total analysis time" that ngspice 45 prints,
which is elapsed time, not CPU time (design failures, note 1.23). It stands
for CPU time in CI only, where signoff runs one simulation a core, so no more
runs than cores share the machine. The analysis times of the run sum to
197.1 minutes over 87 runs, 85.1 of them in the 30 mismatch runs. The
model_blocks entry is from the CI run of commit c1136e0, before the steering
array, the switch drivers and the load were drawn.

.. list-table::
   :header-rows: 1

   * - bench
     - corners and seeds
     - budget a run (minutes)
     - run of section 3.1, each run (minutes)
   * - linearity, 400 mV and 100 mV ranges
     - tt, ss_cold, ff_hot
     - 6
     - 6.6, 7.1, 6.3
   * - linearity_mid, 200 mV range and full-scale ends
     - tt, ss_cold, ff_hot
     - 3
     - 3.0, 3.3, 2.6
   * - mismatch, 400 mV range
     - 30 seeds at tt
     - 2.8
     - 2.2 to 3.4 each, 85.1 for all 30
   * - model, with its transistor sweep of the three ranges
     - seeds 1 and 2 at tt
     - 9
     - 11.0 and 10.8 (tt)
   * - model_blocks
     - tt, and 30 seeds at tt
     - 0.2
     - at most 0.07 each, 0.7 for all 31 (CI run of commit c1136e0)
   * - function
     - tt, ss_cold, ff_hot
     - 8
     - 11.1, 10.3, 11.8
   * - range_change
     - tt, ss_cold, ff_hot
     - 3
     - 4.2, 4.7, 4.7
   * - step
     - tt, ss_cold, ff_hot
     - 2
     - 1.0, 1.0, 1.1
   * - glitch
     - tt, ss_cold, ff_hot
     - 2.3
     - 2.4, 2.3, 2.7
   * - whole run, elapsed
     - 
     - 30
     - 32.3
   * - whole run, CPU minutes of all processes
     - 
     - 200
     - 208.0

Runs that CI does not make are named where their figures are given. Unless
this datasheet says so, none of them was made again on the present circuit,
whose steering array, switch drivers and load are drawn. Several of them
were made on the circuit before its vsh branch was widened, when
every branch of the bias generator carried 3.1 uA. That circuit is the one of
commits c475001 to 5fb354e, whose ``spice`` folders are the same, and those
runs were not made again on the present circuit unless this datasheet says
so. A few figures still come from the first cut, commit 9f3caa4, which had the
decoder with registered outputs, the 16-transistor driver and a bias copy of
four units on both ranges.

4 Static linearity
==================

The static levels are taken by the linearity bench, which holds each code on
the 34 driver inputs of the core for 60 ns with the clock low, in a reflected
Gray order so that each step moves one driver, and samples out 1 ns before
the next code. It runs backward Euler without the threshold net, which sets
no static level. INL is taken against the endpoint line, in LSB of each
range's own full scale. CI runs it on the 400 mV and the 100 mV ranges at the
three corners, and the ``linearity_mid`` bench runs the 200 mV range with the
same rules, then holds codes 255 and 0 of the other two ranges for 300 ns
each after a 2 us range change, so that its run gives both ratios of the
200 mV range.

``make dc-points`` compares the held levels with DC operating points of the
core at codes 0, 1, 127, 128, 254 and 255 of the 400 mV and the 100 mV
ranges. With the five drawn blocks the held levels lie within 0.0030 LSB of
DC at tt and 0.0028 LSB at ss_cold, on the circuit of commit a95e80b. That
offset comes from the dip of vsh at every code change (design failures, note
1.18). On the circuit with the 3.1 uA vsh branch it was 0.0061 LSB at tt and
0.0050 LSB at ss_cold (commit c475001).

The plot below shows DNL and INL of the three ranges at the three corners,
from the CI run of commit c1136e0 (section 12).

.. image:: plot_linearity.png

The table below gives the full scale of each range and the ratios between
them at each corner, from the same run of commit c1136e0. The ratios of the
run of section 3.1, in section 3, lie within 0.0007 of those below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - full scale, 400 mV range (V)
     - 0.4004
     - 0.4379
     - 0.3645
   * - full scale, 200 mV range (V)
     - 0.2001
     - 0.2188
     - 0.1824
   * - full scale, 100 mV range (V)
     - 0.1001
     - 0.1094
     - 0.0915
   * - 400 mV over 100 mV range
     - 4.0016
     - 4.0036
     - 3.9853
   * - 400 mV over 200 mV range
     - 2.0012
     - 2.0018
     - 1.9986
   * - 200 mV over 100 mV range
     - 1.9999
     - 2.0002
     - 1.9946

The off stacks of the mirror leak into vbp through their range switches.
``make mirror-leak`` reads the switch currents on the mirror's schematic at
the three corners. At ff_hot they are 0.050 % of iref on the 400 mV range,
where the middle and low groups are off, and 0.034 % on the 200 mV range,
where the low group is off, against the 0.1 % that the design allows (one run outside
CI on the circuit of commit c1136e0). At tt and ss_cold they
are under 0.001 %. The ratios fall by up to 0.4 % at ff_hot, so most of that
fall is not leakage, and the bench gives no breakdown of the rest.

The ``mismatch`` bench sweeps the 400 mV range alone with the rules of the
linearity bench at each of the 30 seeds at tt. Over those seeds the worst INL
of the 400 mV range is 0.1652 LSB against a limit of 1.5 LSB. The worst DNL
of the 100 mV range over the same 30 seeds, read on the model with the
extracted blocks characterised at DC, is 0.1314 LSB against the 0.25 LSB
stretch row. No row reads the 200 mV range over mismatch, and CI does not
sweep it at the 30 seeds. The model bench sweeps it on transistors at seeds 1
and 2 (section 8). The drawn mirror changed the netlist ahead of the array,
so these seeds draw other mismatch than those of earlier runs (design
failures, note 1.22).

``make mismatch-low`` sweeps the 100 mV range alone on transistors at the
same 30 seeds, outside CI. On the sources of commit 3689b84, before the third
range and the drawn mirror, its worst DNL was 0.1920 LSB. A seed draws the
mismatch of the separate blocks of ``model_blocks`` apart from that of the
core (section 8.1), so the two figures are compared as the worst of two
samples of 30 and not seed by seed.

5 Timing
========

The code and the range pins are sampled on the rising edge of clk, and the
switches move on the next falling edge, the update edge, 50 ns later at
10 MHz. Settling is counted from the update edge. The table below gives the
dynamic figures. Settling, range changes, glitch, the level after a
full-scale fall and the capacitance on out come from the run of section 3.1.
The switch-gate edges come from one driver loaded with 30 fF on the vsh of
its own bias generator (``make driver``) on the sources of commit 54a4972,
whose circuit is that of commit 3689b84.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - source
   * - latency, rising edge to update edge (ns)
     - 50
     - 50
     - 50
     - half a clock period
   * - settling, code 0 to 255 to 0.5 LSB (ns)
     - 65.57
     - 72.47
     - 60.00
     - step bench
   * - range change, 400 mV to 200 mV, to 0.5 LSB (ns)
     - 468.8
     - 650.4
     - 950.2
     - range_change bench
   * - range change, 200 mV to 100 mV, to 0.5 LSB (ns)
     - 750.4
     - 750.5
     - 1150.4
     - range_change bench
   * - range change, 100 mV to 400 mV, to 0.5 LSB (ns)
     - 1200.4
     - 1200.7
     - 1130.1
     - range_change bench
   * - range change, 400 mV to 100 mV, to 0.5 LSB (ns)
     - 850.4
     - 850.4
     - 1250.5
     - range_change bench
   * - range change, 100 mV to 200 mV, to 0.5 LSB (ns)
     - 751.4
     - 800.6
     - 900.2
     - range_change bench
   * - range change, 200 mV to 400 mV, to 0.5 LSB (ns)
     - 721.9
     - 657.9
     - 822.7
     - range_change bench
   * - level error of code 1, 98 ns after the fall from code 255, 400 mV
       range (LSB)
     - 0.0258
     - 0.0570
     - 0.0129
     - function bench
   * - the same, 200 mV range (LSB)
     - 0.0300
     - 0.0620
     - 0.0173
     - function bench
   * - the same, 100 mV range (LSB)
     - 0.0387
     - 0.0727
     - 0.0261
     - function bench
   * - mid-scale glitch area (pV s)
     - 1.224
     - 1.633
     - 0.6538
     - glitch bench
   * - switch-off gate rise, 10 % to 90 % (ns)
     - 1.05
     - 10.6
     - 0.40
     - make driver
   * - switch gate crossing, fraction of vsh
     - 0.12
     - 0.00
     - 0.26
     - make driver
   * - capacitance of the IP on out at code 255 (pF)
     - 0.2874
     - 0.2791
     - 0.3809
     - cout bench

The glitch area is the net area of out, into the 5 pF net, against the 0 to
255 step of the same run scaled to the size of the transition and aligned to
its update edge, so the switching latency is not counted. The row takes
the larger in magnitude of the 127 to 128 and the 128 to 127 transitions,
each integrated over 200 ns from its update edge.

The capacitance on out is taken from the pole of the out impedance at code
255 of the core with no threshold net, and it includes the common nodes of
the on cells, which follow out through the on switches. The project's row
``cout`` holds it at 0.75 pF at every corner, because the step of the
planned 10-bit mode to 0.5 LSB10 takes 7.62 time constants of the load
against 6.23 for the 8-bit step, and it fits in 100 ns only below that
capacitance.

A code 0 to 255 step on the 400 mV range is shown below at the three corners,
with the 0.5 LSB band and the 100 ns limit, from the CI run of commit
c1136e0 (section 12).

.. image:: plot_step.png

The function bench samples code 1 98 ns after the update edge of the fall
from code 255 on each range. A copy of that deck which saves vsh showed the
cause at tt. With the vsh branch at 3.1 uA, vsh dipped 33 mV at the fall and
was still 9.3 mV low after 98 ns, and the off switches, whose gates follow
vsh, coupled its recovery into out. The table below gives
the level error of code 1 from ``signoff sim`` of the function bench, on the
sources of commit a779054 with the 3.1 uA branch and on the same sources
with only the vsh branch at 25 uA (design failures, note 1.25).

.. list-table::
   :header-rows: 1

   * - vsh branch
     - tt, 400 mV / 100 mV (LSB)
     - ss_cold, 400 mV / 100 mV (LSB)
     - ff_hot, 400 mV / 100 mV (LSB)
   * - 3.1 uA
     - 0.049 / 0.126
     - 0.074 / 0.135
     - 0.044 / 0.141
   * - 25 uA
     - 0.026 / 0.044
     - 0.057 / 0.078
     - 0.014 / 0.032

In the same copy of the deck with the 25 uA branch, vsh still dips 34 mV,
but it is 3.8 mV low after 50 ns and within 0.2 mV after 98 ns at tt and
ss_cold. What remains at ss_cold is mostly the
pole of the load and the threshold net, which alone leaves up to 0.054 LSB of
the 100 mV range there. The project's row ``fall_tail`` holds the 100 mV
figure at 0.09 LSB at every corner.

A range change moves vbp, which carries the gates of the 255 array units,
the spare and the 128 reference units, so it is much slower than a code
step. The range_change bench drives the core alone at 10 MHz, holds code 0
for 16 periods after each of the six changes between the three ranges, and
measures each change on the dump net, where the whole array current flows at
code 0. The plot below shows dump against its final level after each change,
from the CI run of commit c1136e0 (section 12).

.. image:: plot_range_change.png

The figure is the time of the last clock edge whose feedthrough on dump
leaves the 0.5 LSB band, so it moves in steps of 50 ns. The bias copy
switches with the mirror's groups, four units on the 400 mV range, eight on
the 200 mV range and sixteen on the 100 mV range, so the vbc branch carries
3.1 uA and the vsh branch 25 uA on every range, and vsh and vbc stay where
they are across a change. The project's row ``range_settle`` holds the
slowest of the six changes within the 1.5 us that the design allows. The
change to the coarser 400 mV range is the slowest at tt and ss_cold, where
vbp rises past its final level before it settles, and the change from the
400 mV to the 100 mV range at ff_hot. The function bench makes the changes
from the 400 mV to the 200 mV range and from the 200 mV to the 100 mV range
in the whole circuit, and reads them within 1 ns of the core alone, except
the change from the 400 mV to the 200 mV range at ss_cold, which it reads at
750.4 ns against 650.4 ns, two clock edges later.

5.1 Latch timing
----------------

The switch-driver latches take clk from the pin, not from the decoder's
clock tree. The decoder's outputs must therefore settle a setup time before
the falling edge, when the latches open, and hold a hold time past the rising
edge, when they close, both counted at the latch pins. The latch_timing bench
(``benches/latch_timing.spice``, ``make latch-timing``) is run outside CI at
ss_cold and ff_hot. It measures the latch inside its switch driver, with
30 fF on each switch gate and vsh from its own reference mirror and bias
generator. The latch sits on the clk wire estimate of the core with the other
latches, which switch at the same time.

Setup is the latest change of the latch input before the falling edge for
which the delay to the output that turns the switch on stays within 10 % of
its settled value. Hold is the earliest change after the rising edge that
leaves the latch output within 10 % of vddd of the value it holds. Each is
found by bisection for a rising and a falling input, to within 3 ps on the
safe side, and the table gives the worse of the two. The clk wire delay is
the delay from the clk source to the latch pins. The switch delay is taken
from the falling edge with the input settled about 38 ns before it.

The table below gives the figures of one run at each corner on the circuit
of commit 5fb354e, with the vsh branch at 3.1 uA, from which the decoder's
constraints were first set, and of the run of commit 7f95552, from which
they are set now.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, 3.1 uA vsh
     - ff_hot, 3.1 uA vsh
     - ss_cold, commit 7f95552
     - ff_hot, commit 7f95552
   * - setup to the falling edge (ns)
     - -0.010
     - 0.203
     - 0.035
     - 0.228
   * - hold after the rising edge (ns)
     - 0.238
     - 0.183
     - 0.238
     - 0.183
   * - clk wire delay (ns)
     - 0.021
     - 0.028
     - 0.020
     - 0.028
   * - switch delay from the falling edge, input rising / falling (ns)
     - 0.33 / 0.44
     - 0.15 / 0.21
     - 0.332 / 0.445
     - 0.148 / 0.212

The runs were made on the sources of commit 7f95552, whose core had one
range latch on the clk wire, and were not made again with the two range-enable
latches of the three-range core, which add one latch gate to that wire. The bench drives the latch input with 0.5 ns edges, which
are slower than the decoder's outputs in the flow's timing (at most 0.16 ns
from 20 % to 80 % at the slow library), so its figures are on the safe side.
A copy of the deck with 0.1 ns edges, run once at each corner, read a setup
of 0.032 ns at ff_hot and a hold of 0.098 ns at ss_cold.

``flow/constraint.sdc`` sets the decoder's output delays from the clock port
with the figures of commit 7f95552, the worse corner of each plus the
clk wire, rounded up. The outputs must be valid 0.26 ns before the falling
edge (``-clock_fall -max 0.26``) and must not change until 0.27 ns after the
rising edge (``-min -0.27``). The runs of the 3.1 uA circuit had set 0.24 ns,
which the setup of 0.228 ns plus 0.028 ns of wire of commit 7f95552 exceeds.

``make latch-timing`` on the drawn driver of commit a95e80b read a setup of
0.023 ns and a hold of 0.274 ns at ss_cold, and a setup of 0.198 ns and a
hold of 0.253 ns at ff_hot. The hold at ss_cold alone is longer than the
0.27 ns after the rising edge that the constraint holds the outputs to,
before the clk wire is added. The output delays and the flow were not set
again from these figures, and the item stays in ``signoff/pending``
(section 11).

6 Power and noise
=================

Power is taken from every supply of the IP, including the 25 uA of the
reference, in the step bench at 10 MHz on the 400 mV range. In the run of
section 3.1 it is 0.3173 mW at tt, against a limit of 0.6 mW. The
25 uA vsh branch draws 21.7 uA more from vdda than the 3.1 uA branch that it
replaced, about 26 uW at 1.2 V.

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the output noise is an estimate. It comes from ``.noise`` of
the core at a static code with the clock held low (``make noise``), and it
covers the static level only, not the clock feedthrough. The noise is
integrated from 1 Hz to 1 GHz, far past the 16 MHz pole of the load and the
threshold net. The table below gives it in uV rms, in LSB of its range and in
LSB10, a quarter of that LSB, which is the step of the planned 10-bit mode.
The LSB of each corner is that of the power-up run of section 9. The runs were
made on the sources of commit 3689b84, before the third range and the drawn
mirror, and were not made again.

.. list-table::
   :header-rows: 1

   * - range and code
     - tt (uV / LSB / LSB10)
     - ss_cold (uV / LSB / LSB10)
     - ff_hot (uV / LSB / LSB10)
   * - 400 mV, code 128
     - 63.4 / 0.040 / 0.16
     - 64.5 / 0.038 / 0.15
     - 63.8 / 0.045 / 0.18
   * - 400 mV, code 255
     - 90.2 / 0.058 / 0.23
     - 94.1 / 0.055 / 0.22
     - 87.6 / 0.061 / 0.25
   * - 100 mV, code 128
     - 44.0 / 0.112 / 0.45
     - 44.0 / 0.103 / 0.41
     - 45.5 / 0.127 / 0.51
   * - 100 mV, code 255
     - 55.6 / 0.142 / 0.57
     - 56.7 / 0.132 / 0.53
     - 56.2 / 0.157 / 0.63

Flicker noise of the unit sources dominates. The same runs read a spot noise
at 1 kHz of 110 and 208 nV/rtHz at codes 128 and 255 of the 400 mV range at
tt, and 28 and 49 nV/rtHz on the 100 mV range. The kT/C noise of 5 pF alone is
28.8 uV rms. The 100 mV range keeps most of the absolute noise while its LSB
is four times smaller, so at full scale its noise is 0.13 to 0.16 LSB rms
against 0.055 to 0.061 LSB rms on the 400 mV range. In the 10-bit mode one
LSB10 of the 100 mV range at full scale is therefore only 1.6 to 1.9 times the
DAC's own rms noise, and one LSB10 of the 400 mV range 4.0 to 4.5 times.

7 Area
======

The table below gives the area of the drawn parts, from the CI run of
section 3.1. The bias generator is not drawn yet, the drawn blocks are not
yet joined by a drawn core, and area is reported only.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - area
     - source
   * - unit array, 255 units, a spare and 68 dummies
     - 135.15 x 152.70 um
     - 20,637 um2
     - ``signoff/unit_array.toml``
   * - reference mirror, 128 units, 52 dummies, 3 cascodes, 3 range switches,
       2 range buffers
     - 114.05 x 114.86 um
     - 13,100 um2
     - ``signoff/ref_mirror.toml``
   * - steering array, 34 cascodes (two fingers each in the segments) and
       34 switch pairs, out and dump buses
     - 119.40 x 27.10 um
     - 3,236 um2
     - ``signoff/steer_array.toml``
   * - switch driver, one of 34, with its clocked latch
     - 12.40 x 6.80 um
     - 84.7 um2 (2,880 um2 for 34)
     - ``signoff/switch_driver.toml``
   * - load, two rppd resistors and two dummies
     - 13.10 x 18.46 um
     - 244 um2
     - ``signoff/load.toml``
   * - decoder, routed die with its power ring margin
     - 
     - 9,435.2 um2
     - flow bench
   * - decoder, standard cells (140, fill excluded)
     - 
     - 1,725.5 um2
     - flow bench

The decoder registers its eight code bits and the two range enables, ten
flip-flops, and decodes after the registers, so its thermometer lines may
glitch just after the rising edge, while the driver latches hold. The
routed decoder is timed at the slow library (1.08 V, 125 C) and at the fast
library (1.32 V, -40 C), with a 5 % derate on cell and net delays and the
wiring capacitance scaled by 1.12 and 0.88. Its output delays are those of
section 5.1, counted from the clock port, because the driver latches take
clk from the pin. In the run of section 3.1 it meets setup with 8.863 ns of
slack at the slow library and hold with 0.0879 ns at the fast library, and
the detailed router leaves 0 violations.

The hold check against the rising edge is met by delay cells that the flow's
own timing repair inserts. With the one-bit range input, on the sources of
commit d974718, the flow routed 137 standard cells of 1,634.8 um2 on a die of
9,162 um2, with 8.916 ns of setup slack and 0.102 ns of hold slack. The
second range input and the second enable register add three cells, among
them one more hold buffer on range[1]. With the earlier output delays, a
margin of 10 ns before the falling edge and none after the rising edge, the
CI run of commit 49cb2a4 routed 121 cells of 1,374 um2. The core is placed at
25 % utilisation, because the kit's power grid needs a core 53.6 um wide
(design failures, note 1.16).

The pictures below show the five drawn blocks, made by ``make layout-png``.
The mirror's 128 units sit in an 8 by 16 grid inside its ring of dummies,
with the low group on every position whose row and column add up to an even
number and the always-on and middle groups alternating in pairs of columns,
so the centroid of each group is the centre of the grid. Its group devices
and the two range buffers sit below the grid. The steering array is one row
of 34 cells in the order of the unit array's drain trunks, each with its
cascode above its switch pair, and the out and dump buses run the whole row
between them. The switch driver holds its latch in a vddd well and its
output stage in a well on vsh. The load has its two resistors between two
dummies inside a substrate ring.

.. image:: unit_array_layout.png

.. image:: ref_mirror_layout.png

.. image:: steer_array_layout.png

.. image:: switch_driver_layout.png

.. image:: load_layout.png

8 Model
=======

``model/puflin_dac.sv`` is a real-number model of the whole DAC with the top
cell's ports and out as a real. It registers the code and the two range
enables on the rising edge of clk, passes them through a latch that is open
while clk is low, as the switch drivers do, and sets

.. code-block:: text

    out = sum(I_i, cells on) / (G_load + sum(g_i, cells on))

where I_i is the current of cell i at 0 V on the range, g_i its output
conductance and G_load the conductance of the load, with the leakage of the
off cells where the characterisation sees them. The 34 cells and the load of
each of the three ranges are read from a table at time zero.

The table is characterised in ngspice. For the agreement row, the model bench
(``python3 -m tools.model``) runs one transient of the core with the five
drawn blocks extracted. Its first part is the linearity sweep of section 4
over the three ranges, and its second part holds out near 0 V and near full
scale of each range with a bench current source, turns the cells on one at a
time, and takes each cell's current and conductance from the step that it
adds. Both parts are one circuit in one process, so the model carries the
mismatch draw of the transistors that it is compared with. The model then runs
over all 256 codes of the three ranges in Icarus, and ``inl_error_lsb`` is the
largest difference between the two INL curves over every code of the three
ranges. The table below gives its figures from the CI run of commit c1136e0,
when the steering array, the switch drivers and the load were still
schematics. In the run of section 3.1 the worse of the two seeds read 0.0036
LSB (section 3). The other figures of that run's model bench are not given
here.

.. list-table::
   :header-rows: 1

   * - figure
     - seed 1
     - seed 2
   * - inl_error_lsb (worst code)
     - 0.0049 (100 mV range, code 232)
     - 0.0047 (100 mV range, code 6)
   * - INL 400 mV, model / transistors (LSB)
     - 0.1512 / 0.1520
     - 0.0540 / 0.0537
   * - INL 200 mV, model / transistors (LSB)
     - 0.2010 / 0.2002
     - 0.0726 / 0.0717
   * - INL 100 mV, model / transistors (LSB)
     - 0.2578 / 0.2559
     - 0.0947 / 0.0931
   * - DNL 400 mV, model / transistors (LSB)
     - 0.0635 / 0.0626
     - 0.0448 / 0.0456
   * - DNL 200 mV, model / transistors (LSB)
     - 0.0851 / 0.0838
     - 0.0561 / 0.0567
   * - DNL 100 mV, model / transistors (LSB)
     - 0.1104 / 0.1078
     - 0.0748 / 0.0718
   * - fs_ratio, model / transistors
     - 4.0036 / 4.0036
     - 4.0025 / 4.0024
   * - 400 mV over 200 mV, model / transistors
     - 2.0022 / 2.0022
     - 2.0030 / 2.0030
   * - 200 mV over 100 mV, model / transistors
     - 1.9996 / 1.9996
     - 1.9983 / 1.9983

A seed draws the same mismatch only while the netlist ahead of the array is
unchanged (design failures, note 1.22), so the seeds of the run of section
3.1 are not compared one by one with those of earlier runs. Each model run
took 11.0 and 10.8 minutes of analysis, against the 9 minutes of its budget,
because it sweeps and characterises three ranges (design failures, note
1.28).

The planted fault ``ref_stacks`` (``tests/faults/ref_stacks.patch``) puts
one always-on reference unit on the drain node of the low group, in the
mirror's schematic and in its layout script together, and is built with
``make layout``, so LVS still matches and the extraction carries 31
always-on units. The 400 mV range is then set by 31 stacks and the 100 mV
range by 128. It is aimed at the model with the blocks characterised at DC
(``model_blocks``), the shortest bench that carries the model's full-scale
ratio, whose project row holds 4.00 within 1 %. There it read 4.130 in the
CI run of commit c1136e0, and the faults check of the run of section 3.1
reported it caught again. In the CI run of commit 3f079da
the fault, then a patch of the schematic alone, was aimed at the model bench,
and both the model and the transistor sweep of that run read 4.125, outside
the 2 % of fs_ratio too.

8.1 Blocks characterised at DC and the mismatch record
------------------------------------------------------

The bench ``model_blocks`` characterises the blocks alone at DC. It wires
the reference mirror, the bias generator, the extracted unit array, the 34
steering cells and the load without the drivers, gives every cell its own
ammeter into a forced out, and takes two DC points of each range. It costs a
few seconds, against about 3 minutes for the characterisation inside the
core, so it carries the project's own rows on the model at tt and the stretch
row ``dnl_low_mismatch`` at each of the 30 seeds of CI. The blocks are then
separate instances from the core's, and a seed draws their mismatch apart
from the core's, so this bench is never compared seed by seed with a
transistor sweep.

Records too long for CI use the model. ``make model-record`` runs
``model_blocks`` at each of 300 mismatch seeds at tt, so the characterisation
is taken at each seed. The table below gives the distribution over the 300
seeds and the yield against the limits of 0.5 LSB of DNL and 1.0 LSB of INL.

.. list-table::
   :header-rows: 1

   * - figure
     - limit (LSB)
     - mean
     - sigma
     - 99th percentile
     - worst (seed)
     - yield
   * - DNL, 400 mV range
     - 0.5
     - 0.058
     - 0.013
     - 0.092
     - 0.101 (254)
     - 300 of 300
   * - INL, 400 mV range
     - 1.0
     - 0.099
     - 0.029
     - 0.180
     - 0.210 (36)
     - 300 of 300
   * - DNL, 200 mV range
     - 0.5
     - 0.076
     - 0.017
     - 0.121
     - 0.131 (93)
     - 300 of 300
   * - INL, 200 mV range
     - 1.0
     - 0.129
     - 0.037
     - 0.238
     - 0.274 (36)
     - 300 of 300
   * - DNL, 100 mV range
     - 0.5
     - 0.097
     - 0.022
     - 0.155
     - 0.170 (36)
     - 300 of 300
   * - INL, 100 mV range
     - 1.0
     - 0.165
     - 0.047
     - 0.304
     - 0.348 (36)
     - 300 of 300

The record was made by ``make model-record`` on the sources of commit
1a23e14, with the three ranges and the extracted array and mirror, with five
runs and up to four other simulations side by side, in 23.5 CPU minutes of
all its processes. Every seed meets both limits on every range. The worst
DNL of the 100 mV range, 0.170 LSB, stays within the 0.25 LSB of the stretch
row. The seeds draw other mismatch than in the record of commit f7c0237 on
the circuit with the 3.1 uA vsh branch, which read 0.216 LSB there, because
the drawn mirror changed the netlist ahead of the array, so the two records
are two draws of 300 and not the same seeds twice.

The histograms below show the same record.

.. image:: plot_model_record.png

9 Crossings, split supplies and power-up
========================================

``make crossings`` runs the shortest bench of each block once at the
crossings of process, supply, temperature and passives that the corners of
CI leave out, with the supply and temperature given explicitly. The table
below is from one run of ``make -j 4 crossings`` on the sources of commit
b4e86b1, with the three ranges and the extracted array and mirror. Every row
was met at every crossing. DNL and INL are given for the 400 mV, 200 mV and
100 mV ranges, and the ratios are those of the 400 mV to the 200 mV range and
of the 200 mV to the 100 mV range.

.. list-table::
   :header-rows: 1

   * - crossing
     - saturation (LSB)
     - DNL (LSB)
     - INL (LSB)
     - fs_ratio
     - ratios of the 200 mV range
     - settling (ns)
   * - ss, 1.08 V, 85 C, wcs passives
     - 0.0098
     - 0.0040 / 0.0008 / 0.0016
     - 0.0045 / 0.0018 / 0.0035
     - 4.001
     - 2.001, 1.999
     - 74.0
   * - ff, 1.08 V, 85 C, bcs passives
     - 0.0188
     - 0.0062 / 0.0012 / 0.0023
     - 0.0068 / 0.0020 / 0.0040
     - 3.989
     - 1.999, 1.995
     - 61.6
   * - ss MOS, bcs passives, 1.08 V, 0 C
     - 0.0083
     - 0.0015 / 0.0010 / 0.0020
     - 0.0020 / 0.0017 / 0.0035
     - 4.004
     - 2.002, 2.000
     - 59.2
   * - ff MOS, wcs passives, 1.32 V, 85 C
     - 0.0079
     - 0.0135 / 0.0016 / 0.0028
     - 0.0138 / 0.0027 / 0.0048
     - 3.985
     - 1.999, 1.995
     - 78.2
   * - vdda 1.32 V, vddd 1.08 V, tt, 27 C
     - 0.0036
     - 0.0015 / 0.0010 / 0.0021
     - 0.0021 / 0.0020 / 0.0041
     - 4.001
     - 2.001, 2.000
     - 65.7
   * - vdda 1.08 V, vddd 1.32 V, tt, 27 C
     - 0.0092
     - 0.0025 / 0.0008 / 0.0016
     - 0.0029 / 0.0016 / 0.0033
     - 4.002
     - 2.001, 2.000
     - 65.9

In that run, at ss MOS with bcs passives, vsh sat 19 mV below the common
node of the MSB cell with out forced to 0.5 V, so the off switch saw 19 mV of
forward Vsg. That is the thinnest margin of the design, and ss_cold gives
nearly the same: in the run of section 3.1 the headroom bench at ss_cold
reads vsh at 0.580 V and the MSB common node at 0.596 V, 16 mV of forward
Vsg.

``make function-split`` runs the function bench once at each split supply,
with the options of CI. On the sources of commit b3d7c02, with the three
ranges and the drawn mirror, it finished at both and read a worst level
error of 0.0445 LSB with vdda at 1.32 V and vddd at 1.08 V, and 0.0424 LSB
with vdda at 1.08 V and vddd at 1.32 V, both at code 1 of the 100 mV range.
On the circuit with the 3.1 uA vsh branch the second supply stopped with
"timestep too small" on clk with the options of CI (design failures, note
1.21). The cause of that stop was not found, so the split supplies are run
again whenever the circuit changes.

``make power-up`` ramps vdda and vddd from 0 V over 5 us through their 1 Ohm
feeds, with iref scaled by the same ramp, holds rst_n low until 75 ns after
the ramp, and then sets codes 0, 255 and 128 on the 400 mV range and on the
100 mV range. Each code is held 4 periods and the range change 16 periods.
The table below gives the level reached and the time from the update edge to
within 0.5 LSB of it, from runs on the sources of commit 3689b84, before the
third range and the drawn mirror, which were not made again.

.. list-table::
   :header-rows: 1

   * - step
     - tt (V / ns)
     - ss_cold (V / ns)
     - ff_hot (V / ns)
   * - 400 mV range, code 0
     - 7.2e-8 / 0
     - -5.1e-7 / 0
     - 5.7e-6 / 0
   * - 400 mV range, code 255
     - 0.39943 / 65.9
     - 0.43670 / 72.6
     - 0.36381 / 61.5
   * - 400 mV range, code 128
     - 0.20046 / 59.3
     - 0.21916 / 65.5
     - 0.18258 / 54.2
   * - 100 mV range, code 0
     - 1.0e-7 / 85.0
     - -5.0e-7 / 90.6
     - 5.7e-6 / 81.6
   * - 100 mV range, code 255
     - 0.09992 / 65.4
     - 0.10920 / 71.3
     - 0.09141 / 62.5
   * - 100 mV range, code 128
     - 0.05015 / 60.7
     - 0.05482 / 66.5
     - 0.04590 / 55.6

Every run converged at its operating point and ran to its end. The deck holds
``reltol=1e-4``, because the default tolerance once stopped the ff_hot run
with "timestep too small" on clk. The circuit leaves reset cleanly, and every
level settles within 91 ns of its update edge. The time at code 0 of the
100 mV range is the recovery of out from the range change, while the
mirror's own settling is the figure of the range_change bench.

10 Design review and failures
=============================

The plan was reviewed before design work, again when it was revised for the
work beyond the specification, and a third time for the planned 10-bit mode.
The puflin design review table keeps each finding with its fix and the test
or run that covers it. The table below gives them in short.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - test or run
   * - R1
     - slow range change on the 40 pF of vbp, unclocked range pin
     - range registered and latched with the code, 1.5 us allowed
     - range_change bench, row range_settle
   * - R2
     - unit-sized cascode leaves the stack in triode at 0.5 V
     - cascode of five times the unit's W/L per unit
     - headroom bench, Vds and Vdsat of unit and cascode
   * - R3
     - reduced-swing on level lifts the common node
     - on level at vss, reduced swing to vsh on the off side
     - headroom bench, vsh and the MSB common node
   * - R4
     - on-chip load corrupts a subtracted full-scale current
     - code 0 and code 255 forced in one deck
     - headroom bench and its pytest case
   * - R5
     - a fault in the drawn array is never simulated
     - circuit faults in blocks that stay schematic, or patched into the
       schematic and layout script together (R13)
     - faults bias_replica and ref_stacks in CI
   * - R6
     - vddd logic on vdda range switches at split supplies
     - two vdda inverters, drivers from vss to vsh
     - make crossings and make function-split at split supplies
   * - R7
     - start from zero supplies pulls iref to -250 V
     - start from a converged operating point, power-up run apart
     - oplog check in every transient, make power-up
   * - R8
     - a fitted reference step absorbs the glitch
     - reference step of the same run, nothing fitted
     - pytest cases of the glitch area
   * - R9
     - low-range DNL budget set on one sigma
     - 9.24 um2 units
     - model on the blocks at DC over the 30 seeds of CI, make mismatch-low,
       300 seeds on the model
   * - R10
     - C_out without the on cells' common nodes
     - C_out budgeted at 1.5 pF, later limited to 0.75 pF (R18)
     - step bench at every corner, cout bench and row cout
   * - R11
     - vsh and vbc followed the range, and set the range change
     - bias copy of 4, 8 and 16 units on the 400, 200 and 100 mV ranges
     - range_change bench with the six changes, row range_settle
   * - R12
     - the clocked latch had no file of its own for a drawn driver
     - ``spice/clocked_latch.spice``, a leaf of its own used by the driver's
       schematic and by the two range-enable latches, while the benches
       simulate the drawn driver's flat extraction
     - every bench of CI at every corner with the driver drawn
   * - R13
     - a fault in a drawn mirror would not be simulated
     - faults patch schematic and layout script together
     - ref_stacks built with make layout and caught by model_fs_ratio with
       the mirror drawn
   * - R14
     - the budgets of the third range did not add up
     - function bench visits each range once, six range changes on the core,
       a linearity bench of its own for the 200 mV range
     - function, range_change and linearity_mid benches, CI run time in
       section 3.1, over its budget
   * - R15
     - a sweep under its iteration floor, cascodes drawn per unit
     - sweep budget rebased on its measured cost, DC agreement shown again,
       one cascode and one switch a group in the drawn mirror and a cell in
       the drawn steering array
     - linearity run time, make dc-points at tt and ss_cold, the extracted
       device counts of the mirror and the steering array
   * - R16
     - internal readings lost in drawn blocks
     - replica devices in the bench
     - headroom bench reads both Vdsat values on replicas with the mirror,
       the steering array and the drivers drawn
   * - R17
     - vsh recovered from a full-scale fall over about 77 ns and left
       0.135 LSB at code 1 of the 100 mV range at ss_cold
     - vsh diode at 25 uA, eight times the copy's current
     - function bench at every corner, row fall_tail
   * - R18
     - with 1.5 pF on out the 10-bit step would miss 100 ns
     - C_out limited to 0.75 pF at every corner and crossing
     - cout bench at every corner, row cout
   * - R19
     - the budgets summed to 200 CPU minutes against measured costs of
       about 255 to 275
     - 30 seeds on the 400 mV range alone, low-range DNL over mismatch on the
       model
     - mismatch and model_blocks benches, CI run time in section 3.1, make
       mismatch-low
   * - R20
     - LSB10 compared with the kT/C noise rather than the noise of ``.noise``
     - noise of each range given in LSB and LSB10
     - make noise, section 6

The failure notes, puflin design failures, keep every design failure met
while the design was built, with its cause and fix. The main ones were a DC code sweep that
needed gmin stepping at every code (the linearity bench holds codes in a
transient instead), ngspice time-step failures on clk and the range input at code
edges, whose cause was not found and which the benches avoid by their
integration settings, range-switch leakage at ff and 85 C, which long
switches cured, the tail of vsh after a code change, which four times the
decoupling reduced, and the tail of vsh after a full-scale fall, which the
25 uA diode cured (note 1.25). Magic extracts each finger of a drawn device
as a device of its own, so the mirror's group devices have few wide fingers
(note 1.27). A steering cascode of one 20.8 um finger needed 25 mV more Vsg
in the kit's model than the narrower binary cascodes, which raised DNL and
INL tenfold, so every cascode is built from fingers of at most 10.4 um
(note 1.29). ngspice 45's "Total analysis time" turned out
to be elapsed time, not CPU time, so runs outside CI are timed with
``/usr/bin/time`` (note 1.23). The items still open are printed by CI from
the pending list of the sign-off configuration and are given in section 11.

11 Open items
=============

The items below are aims of the design and of its benches that are not met,
or runs that are not yet made on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - state
   * - run time
     - CI must end within 30 minutes on 8 cores and 200 CPU minutes. The run
       of section 3.1 took 32.3 minutes and 208.0 CPU minutes, and section
       3.1 gives each bench against its budget. The function, range_change,
       model, linearity, linearity_mid, mismatch and glitch runs miss their
       budgets and stay in the pending list with their figures (design
       failures, notes 1.26 and 1.28). The CPU minutes of the same circuits
       scattered by about 15 % between three clean CI runs of the circuit
       with the 3.1 uA vsh branch (design failures, note 1.23).
   * - runs outside CI not made again
     - Of the runs outside CI, only ``make dc-points`` and ``make
       latch-timing`` were made on the present circuit, commit a95e80b.
       ``make crossings``, ``make function-split``, ``make mirror-leak`` and
       ``make model-record`` were made with the three ranges and the drawn
       mirror, before the steering array, the drivers and the load were
       drawn, and ``make power-up``, ``make noise``, ``make driver``, ``make
       step-late`` and ``make mismatch-low`` on earlier circuits. Each names
       its run where its figures are given.
   * - latch timing
     - The decoder's output delays are set from the latch timing of commit
       7f95552 (section 5.1). ``make latch-timing`` on the drawn driver of
       commit a95e80b gave other figures, and the output delays and the flow
       are not yet set again from them.
   * - drawn blocks
     - The bias generator is a schematic, and the five drawn blocks are not
       yet joined by a drawn core, so the wiring between them is an
       estimate.
   * - 10-bit mode
     - Not built. The rows ``fall_tail`` and ``cout`` and the noise in LSB10
       prepare for it.

12 Plots
========

The plots of this datasheet are written by ``make plots`` (``tools/plots.py``)
from the bench output of a ``signoff run`` folder and of ``make
model-record``. The linearity, step and range-change plots were made from the
CI run of commit c1136e0, when the steering array, the switch drivers and the
load were still schematics, and not again from the run of section 3.1. The
record plot is from the record of section 8.1.
The layout pictures are written by ``make layout-png``.
