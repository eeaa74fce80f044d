================
puflin datasheet
================

1 Description
=============

puflin is a dual-range 8-bit current-steering DAC on the IHP SG13G2
low-voltage devices. It sets the discriminator threshold and the test-charge
step of a photon-counting X-ray readout chip. A reference mirror whose ratio
switches 1:4 scales the unit current, so one array of 255 unit sources gives a
400 mV range for calibration scans and a 100 mV range near the noise floor.
The output current flows into an on-chip 2 kOhm rppd resistor that drives the
5 pF threshold net. Every figure in this datasheet is untrimmed.

The 5 MSBs drive 31 thermometer segments of 8 units and the 3 LSBs drive
binary cells of 4, 2 and 1 units. Each cell is a cascoded PMOS source with a
differential PMOS switch that steers its current to ``out`` or to ``dump``,
and ``dump`` sinks into an equal rppd resistor. The range is set by the number
of unit stacks in the reference diode: 32 on the 400 mV range and 128 on the
100 mV range, each identical to an array unit, so the ratio is a ratio of
device counts.

1.1 Block diagram
-----------------

The signal path is shown below.

.. code-block:: text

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

The decoder registers the code and the range bit on the rising clock edge and
decodes them after its registers, so its thermometer lines may glitch just
after that edge, while the switch-driver latches hold. The latches, built from
a transmission gate and a keeper, are transparent while the clock is low, so
every switch moves on the falling edge, the update edge. The range bit passes
through the same latch and a vdda buffer, so the mirror changes on the update
edge too.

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
   * - range
     - input
     - vddd logic
     - 1 selects the 400 mV range, 0 the 100 mV range, sampled on the rising
       edge of clk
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
comes from. The unit array is drawn, and every transistor bench simulates its
extracted netlist (capacitance only). The other analog blocks are transistor
schematics with junction areas and estimated wire loads, and the decoder is
synthesised onto the kit's standard cells. Mismatch rows take the worst of
their fixed seeds at tt. Every figure comes from the CI run of section 3.1.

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
     - 0.126
     - 
     - 
     - extracted array
     - met
   * - function
     - at most 1.5 LSB
     - 0.126
     - 0.135
     - 0.141
     - extracted array
     - met
   * - dnl_high
     - at most 0.5 LSB
     - 0.0026
     - 0.0031
     - 0.0046
     - extracted array
     - met
   * - dnl_low
     - at most 0.5 LSB
     - 0.0019
     - 0.0015
     - 0.0032
     - extracted array
     - met
   * - inl_high
     - at most 1.0 LSB
     - 0.0028
     - 0.0033
     - 0.0050
     - extracted array
     - met
   * - inl_low
     - at most 1.0 LSB
     - 0.0054
     - 0.0045
     - 0.0071
     - extracted array
     - met
   * - inl_mismatch_high
     - at most 1.5 LSB
     - 0.203 (worst of 30 seeds)
     - 
     - 
     - extracted array
     - met
   * - fs_ratio
     - 3.92 to 4.08
     - 3.996
     - 3.998
     - 3.977
     - extracted array
     - met
   * - saturation (1.08 V, 0 C)
     - at most 0.25 LSB
     - 0.0085
     - 0.0082
     - 0.0128
     - extracted array
     - met
   * - settling
     - at most 100 ns
     - 65.8
     - 72.7
     - 60.5
     - extracted array
     - met
   * - power
     - at most 0.6 mW
     - 0.286
     - 
     - 
     - extracted array
     - met
   * - model_agreement
     - at most 0.25 LSB
     - 0.0059 (worst of seeds 1 and 2)
     - 
     - 
     - model and extracted array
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
     - 8.923
     - 
     - 
     - routed decoder, slow library
     - met
   * - flow_hold
     - at least 0 ns
     - 0.126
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
     - 0.193 (worst of 30 seeds)
     - 
     - 
     - extracted array
     - stretch, met
   * - glitch
     - at most 5 pV s
     - 0.27
     - 1.29
     - 0.27
     - extracted array
     - stretch, met
   * - range_settle (project)
     - at most 1500 ns
     - 1250
     - 1202
     - 1400
     - extracted array, core alone
     - met
   * - model_dnl_high (project)
     - at most 0.5 LSB
     - 1.1e-5
     - 
     - 
     - model, blocks at DC
     - met
   * - model_dnl_low (project)
     - at most 0.5 LSB
     - 9.5e-7
     - 
     - 
     - model, blocks at DC
     - met
   * - model_inl_high (project)
     - at most 1.0 LSB
     - 0.00071
     - 
     - 
     - model, blocks at DC
     - met
   * - model_inl_low (project)
     - at most 1.0 LSB
     - 6.0e-5
     - 
     - 
     - model, blocks at DC
     - met
   * - model_fs_ratio (project)
     - 3.96 to 4.04
     - 3.996
     - 
     - 
     - model, blocks at DC
     - met

"Extracted array" means that the unit array is its extracted netlist and the
other analog blocks are transistor schematics, which signoff words as "met on
the schematic". The decoder runs as its synthesised standard-cell netlist in
every transient. The static sweep holds each code 60 ns without the threshold
net, and its held levels lie 0.000 to 0.006 LSB above DC, so the largest
nominal DNL and INL sit in mid-range and are below 0.01 LSB.

The stretch rows are printed and gate nothing. The model rows marked as the
project's are held by ``signoff/puflin.toml`` itself and are not part of the
locked limits. They judge the model with its blocks characterised at DC
(section 8.1), whose nominal cells are equal to a few parts per million, so
its DNL and INL are near zero.

3.1 Run
-------

The figures of this datasheet come from ``bash .ci/run`` on a clean clone
of commit 49cb2a4 with an empty HOME. It builds the decoder netlist, the
stimulus files and the layout of the unit array, runs the pytest tests of
the measurement code, and runs ``signoff run`` on ``signoff/unit_array.toml``
and ``signoff/puflin.toml``. Both ended in ``SIGNOFF PASS``, the array with
zero DRC errors and an LVS match, and the puflin configuration with every row
met and its three planted faults caught. The run took 31.9 minutes on 8
cores and 228.6 CPU minutes. Runs that CI does not make are named where
their figures are given, and so are the figures that still come from the
first cut, commit 9f3caa4, which had the decoder with registered outputs,
the 16-transistor driver and a bias copy of four units on both ranges.

4 Static linearity
==================

The static levels are taken by the linearity bench, which holds each code on
the 34 driver inputs of the core for 60 ns with the clock low, in a reflected
Gray order so that each step moves one driver, and samples out 1 ns before
the next code. It runs backward Euler without the threshold net, which sets
no static level. The held levels agree with DC operating points within
0.0061 LSB at tt and 0.0050 LSB at ss_cold (``make dc-points``). INL is taken
against the endpoint line, in LSB of each range's own full scale. The plot
below shows DNL and INL of both ranges on the extracted array at the three
corners, from the CI run named in section 12.

.. image:: plot_linearity.png

Every nominal DNL and INL stays below 0.008 LSB. Over the 30 mismatch seeds of CI the worst INL of the 400 mV range
is 0.203 LSB against a limit of 1.5 LSB, and the worst DNL of the 100 mV
range is 0.193 LSB against the 0.25 LSB stretch row.

5 Timing
========

The code and the range bit are sampled on the rising edge of clk, and the
switches move on the next falling edge, the update edge, 50 ns later at
10 MHz. Settling is counted from the update edge. The table below gives the
dynamic figures. Settling, glitch and range change come from the run of
section 3.1. The switch-gate edges come from one driver loaded with 30 fF on
the vsh of its own bias generator (``make driver``), and the capacitance on
out from the pole of the out impedance at code 255 with no threshold net
(``make cout``), both on the sources of commit c475001 with the extracted
array.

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
     - 65.8
     - 72.7
     - 60.5
     - step bench
   * - range change, 400 mV to 100 mV, to 0.5 LSB (ns)
     - 950
     - 700
     - 1400
     - range_change bench
   * - range change, 100 mV to 400 mV, to 0.5 LSB (ns)
     - 1250
     - 1202
     - 1150
     - range_change bench
   * - mid-scale glitch area (pV s)
     - 0.27
     - 1.29
     - 0.27
     - glitch bench
   * - switch-off gate rise, 10 % to 90 % (ns)
     - 1.05
     - 10.6
     - 0.40
     - make driver
   * - switch gate crossing, fraction of vsh
     - 0.12
     - 0.00
     - 0.25
     - make driver
   * - capacitance of the IP on out at code 255 (pF)
     - 0.338
     - 0.325
     - 0.464
     - make cout

A code 0 to 255 step on the 400 mV range is shown below at the three corners,
with the 0.5 LSB band and the 100 ns limit.

.. image:: plot_step.png

A range change moves vbp, which carries the gates of the 255 array units,
the spare and the 128 reference units, so it is much slower than a code step.
The range_change bench drives the core alone at 10 MHz, holds code 0 for 20
periods after each change and measures the change on the dump net, where the
whole array current flows at code 0. The plot below shows dump against its
final level after each change.

.. image:: plot_range_change.png

The figure is the time of the last clock edge whose feedthrough on dump
leaves the 0.5 LSB band, so it moves in steps of 50 ns. The bias copy now
carries 3.1 uA on both ranges, so vsh and vbc stay where they are across a
change, and every change settles within the 1.5 us that the design allows,
which the project's row ``range_settle`` holds.

6 Power and noise
=================

Power is taken from every supply of the IP, including the 25 uA of the
reference, in the step bench at 10 MHz on the 400 mV range. It is
0.286 mW at tt, against a limit of 0.6 mW.

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the output noise is an estimate. It comes from ``.noise`` of
the core at a static code with the clock held low (``make noise``, sources of
commit 31f20c0, not run again on the second cut), and covers the static level
only, not the clock feedthrough.
The table below gives the output noise integrated from 1 Hz to 1 GHz, which
is far past the 16 MHz pole of the load and the threshold net, and the spot
noise at 1 kHz. The kT/C noise of 5 pF alone is 28.8 uV rms.

.. list-table::
   :header-rows: 1

   * - range and code
     - tt (uV rms / nV/rtHz)
     - ss_cold
     - ff_hot
   * - 400 mV, code 128
     - 63.4 / 110
     - 64.6 / 123
     - 63.8 / 98
   * - 400 mV, code 255
     - 90.5 / 208
     - 94.4 / 233
     - 87.8 / 185
   * - 100 mV, code 128
     - 43.8 / 28
     - 43.8 / 32
     - 45.2 / 25
   * - 100 mV, code 255
     - 55.2 / 48
     - 56.2 / 55
     - 55.5 / 42

Flicker noise of the unit sources dominates. On the 400 mV range the noise
at code 255 is 0.06 LSB rms, and on the 100 mV range it is 0.14 LSB rms,
because the range keeps most of the absolute noise while its LSB is four
times smaller.

7 Area
======

The table below gives the area of the two drawn parts. The analog blocks
other than the unit array are not drawn, and area is reported only.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - area
     - source
   * - unit array, 255 units, a spare and 68 dummies
     - 135.15 x 152.70 um
     - 20,640 um2
     - make layout
   * - decoder, routed die with its power ring margin
     - 95.72 x 95.72 um
     - 9,162 um2
     - flow bench
   * - decoder, standard cells (121, fill excluded)
     - 
     - 1,374 um2
     - flow bench

The decoder registers its nine inputs and decodes after the registers, so
its thermometer lines may glitch just after the rising edge, while the driver
latches hold. The routed decoder meets setup with 8.92 ns of slack at the
slow library (1.08 V, 125 C) and hold with 0.126 ns at the fast library
(1.32 V, -40 C), with a 5 % derate on cell and net delays and the wiring
capacitance scaled by 1.12 and 0.88. Its outputs must settle before the
falling edge, when the driver latches open, and hold past the rising edge,
when they close. The detailed router leaves no violation. The core is placed
at 25 % utilisation, because the kit's power grid needs a core 53.6 um wide
(failure note 1.16).

The picture below shows the unit array, made by ``make layout-png``.

.. image:: unit_array_layout.png

8 Model
=======

``model/puflin_dac.sv`` is a real-number model of the whole DAC with the top
cell's ports and out as a real. It registers the code and the range bit on
the rising edge of clk, passes them through a latch that is open while clk is
low, as the switch drivers do, and sets

.. code-block:: text

    out = sum(I_i, cells on) / (G_load + sum(g_i, cells on))

where I_i is the current of cell i at 0 V on the range, g_i its output
conductance and G_load the conductance of the load, with the leakage of the
off cells where the characterisation sees them. The 34 cells of each range and the load are read from a table at time
zero.

The table is characterised in ngspice. For the agreement row, the model bench
(``python3 -m tools.model``) runs one transient of the core with the extracted
array. Its first part is the linearity sweep of section 4, and its second part
holds out near 0 V and near full scale of each range with a bench current
source, turns the cells on one at a time, and takes each cell's current and
conductance from the step that it adds. Both parts are one circuit in one
process, so the model carries the mismatch draw of the transistors that it is
compared with. The model then runs over all 256 codes of both ranges in
Icarus, and ``inl_error_lsb`` is the largest difference between the two INL
curves over every code of both ranges. The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal tt
     - seed 1
     - seed 2
   * - inl_error_lsb (worst code)
     - 0.0056 (400 mV, code 7)
     - 0.0059 (400 mV, code 7)
     - 0.0059 (400 mV, code 7)
   * - INL 400 mV, model / transistors (LSB)
     - 0.0062 / 0.0028
     - 0.117 / 0.118
     - 0.114 / 0.114
   * - INL 100 mV, model / transistors (LSB)
     - 0.0067 / 0.0054
     - 0.206 / 0.209
     - 0.202 / 0.200
   * - DNL 400 mV, model / transistors (LSB)
     - 0.0029 / 0.0026
     - 0.064 / 0.064
     - 0.058 / 0.059
   * - DNL 100 mV, model / transistors (LSB)
     - 0.0044 / 0.0019
     - 0.108 / 0.108
     - 0.092 / 0.095
   * - fs_ratio, model / transistors
     - 3.9963 / 3.9964
     - 3.99801 / 3.99801
     - 3.98767 / 3.98768

The seeds come from the run of section 3.1 and the nominal column from one
run of the bench outside CI on the sources of commit c475001. The model
follows the mismatch of each seed to a few hundredths of its INL. The seeds
draw other mismatch than in the first cut, because devices were added ahead
of the array in the netlist.

The planted fault ``ref_stacks`` (``tests/faults/ref_stacks.patch``) puts
one always-on reference unit on the range stacks, so the 400 mV range is set
by 31 stacks and the 100 mV range by 128. It is aimed at the model with the
blocks characterised at DC (``model_blocks``), the shortest bench that
carries the model's full-scale ratio, whose project row holds 4.00 within
1 %. There it reads 4.125 in the run of section 3.1. In the CI run of
commit 3f079da the fault was aimed at the model bench, and both the model
and the transistor sweep of that run read 4.125, outside the 2 % of
fs_ratio too.

8.1 Blocks characterised at DC and the mismatch record
------------------------------------------------------

The bench ``model_blocks`` characterises the blocks alone at DC. It wires
the reference mirror, the bias generator, the extracted unit array, the 34 steering cells and the load without the
drivers, gives every cell its own ammeter into a forced out, and takes two DC
points of each range. It costs a few seconds, against about 3 CPU minutes for
the characterisation inside the core, so it carries the project's own rows on
the model. The blocks are then separate instances from the core's, and a seed
draws their mismatch apart from the core's, so this bench is never compared
with a transistor sweep.

Records too long for CI use the model. ``make model-record`` runs
``model_blocks`` at each of 300 mismatch seeds at tt, so the characterisation
is taken at each seed. The table below gives the distribution over the 300
seeds and the yield against the limits of 0.5 LSB
of DNL and 1.0 LSB of INL.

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
     - 0.059
     - 0.015
     - 0.097
     - 0.131 (263)
     - 300 of 300
   * - INL, 400 mV range
     - 1.0
     - 0.101
     - 0.032
     - 0.192
     - 0.233 (89)
     - 300 of 300
   * - DNL, 100 mV range
     - 0.5
     - 0.097
     - 0.025
     - 0.162
     - 0.216 (263)
     - 300 of 300
   * - INL, 100 mV range
     - 1.0
     - 0.167
     - 0.052
     - 0.311
     - 0.379 (89)
     - 300 of 300

The record was made by ``make model-record`` on the sources of commit
f7c0237, whose circuits equal those of the run of section 3.1, with seven
runs side by side. Every seed meets both limits on both ranges. The worst
DNL of the 100 mV range, 0.216 LSB, stays within the 0.25 LSB of the stretch
row, against 0.198 LSB in the record of commit 9f3caa4. The seeds draw other
mismatch than in that record, because devices were added ahead of the array
in the netlist, so the two records are two draws of 300 and not the same
seeds twice.

The histograms below show the same record.

.. image:: plot_model_record.png

9 Crossings and power-up
========================

``make crossings`` runs the shortest bench of each block once at the
crossings of process, supply, temperature and passives that the corners of
CI leave out, with the supply and temperature given explicitly. The table
below is from one run on the sources of commit c475001, with the extracted
array. Every row was met at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - saturation (LSB)
     - DNL high / low (LSB)
     - INL high / low (LSB)
     - fs_ratio
     - settling (ns)
   * - ss, 1.08 V, 85 C, wcs passives
     - 0.0098
     - 0.0049 / 0.0018
     - 0.0052 / 0.0044
     - 3.995
     - 74.2
   * - ff, 1.08 V, 85 C, bcs passives
     - 0.0189
     - 0.0077 / 0.0030
     - 0.0080 / 0.0056
     - 3.980
     - 61.6
   * - ss MOS, bcs passives, 1.08 V, 0 C
     - 0.0082
     - 0.0022 / 0.0015
     - 0.0024 / 0.0049
     - 3.998
     - 59.3
   * - ff MOS, wcs passives, 1.32 V, 85 C
     - 0.0079
     - 0.0167 / 0.0040
     - 0.0167 / 0.0065
     - 3.977
     - 78.2
   * - vdda 1.32 V, vddd 1.08 V, tt, 27 C
     - 0.0036
     - 0.0023 / 0.0021
     - 0.0025 / 0.0060
     - 3.996
     - 65.7
   * - vdda 1.08 V, vddd 1.32 V, tt, 27 C
     - 0.0092
     - 0.0032 / 0.0017
     - 0.0034 / 0.0047
     - 3.996
     - 66.0

At ss MOS with bcs passives, and at ss_cold, vsh sits 19 mV below the common
node of the MSB cell with out forced to 0.5 V, so the off switch sees 19 mV
of forward Vsg. That is the thinnest margin of the design. The function bench
was run once at each split supply (``make function-split``). With vdda at
1.32 V and vddd at 1.08 V it read 0.1375 LSB. With vdda at 1.08 V and vddd at
1.32 V it stopped with "timestep too small" on clk, and the same deck read
0.1145 LSB with ``cshunt=1e-16`` (failure note 1.21).

``make power-up`` ramps vdda and vddd from 0 V over 5 us, with iref scaled
by the same ramp, holds rst_n low until 75 ns after the ramp, and then sets
codes 0, 255 and 128 on each range. The table below gives the level reached
and the time from the update edge to within 0.5 LSB of it, from runs on the
sources of commit c6226aa, which were not run again on the second cut.

.. list-table::
   :header-rows: 1

   * - step
     - tt (V / ns)
     - ss_cold (V / ns)
     - ff_hot (V / ns)
   * - 400 mV range, code 0
     - 6.2e-6 / 0
     - 6.9e-6 / 0
     - 1.0e-5 / 0
   * - 400 mV range, code 255
     - 0.39944 / 65.4
     - 0.43669 / 72.6
     - 0.36383 / 60.7
   * - 400 mV range, code 128
     - 0.20046 / 59.4
     - 0.21916 / 65.7
     - 0.18259 / 54.2
   * - 100 mV range, code 0
     - 9.5e-7 / 75.3
     - 9.2e-7 / 82.9
     - 5.7e-6 / 68.7
   * - 100 mV range, code 255
     - 0.09989 / 67.9
     - 0.10920 / 74.3
     - 0.09110 / 63.2
   * - 100 mV range, code 128
     - 0.05015 / 60.0
     - 0.05482 / 65.6
     - 0.04574 / 54.8

The circuit leaves reset cleanly from a converged operating point. The time
at code 0 of the 100 mV range is the recovery of out from the range change.

10 Design review and failures
=============================

The plan was reviewed before design work, and again when it was revised for
the work beyond the specification. ``doc/design_review.rst`` keeps each
finding with its fix and the test or run that covers it. The table below
gives them in short.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - test or run
   * - R1
     - slow range change on the 40 pF of vbp, unclocked range pin
     - range bit registered and latched with the code, 1.5 us allowed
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
     - circuit faults in blocks that stay schematic
     - faults bias_replica and ref_stacks in CI
   * - R6
     - vddd logic on vdda range switches at split supplies
     - two vdda inverters, drivers from vss to vsh
     - make crossings at split supplies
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
     - 30 mismatch seeds in CI, 300 seeds on the model
   * - R10
     - C_out without the on cells' common nodes
     - C_out budgeted at 1.5 pF
     - step bench at every corner, make cout
   * - R11
     - vsh and vbc followed the range, and set the range change
     - bias copy of 4 units on the 400 mV range and 16 on the 100 mV range
     - range_change bench, row range_settle
   * - R12
     - the clocked latch had no file of its own for a drawn driver
     - ``spice/clocked_latch.spice``, a leaf of its own
     - every bench of CI (the drawn driver is not built yet)
   * - R13
     - a fault in a drawn mirror would not be simulated
     - faults patch schematic and layout script together
     - not built, the mirror is still a schematic
   * - R14
     - the budgets of the third range did not add up
     - function bench visits each range once, range changes on the core
     - range_change bench, CI run time in README section 2.1
   * - R15
     - a sweep under its iteration floor, cascodes drawn per unit
     - sweep budgeted at 2 minutes a range, DC agreement shown again
     - linearity CPU minutes, make dc-points at tt and ss_cold
   * - R16
     - internal readings lost in drawn blocks
     - replica devices in the bench
     - not built, the mirror and steering cells are still schematics

``doc/failures.rst`` keeps every design failure met while the design was
built, with its cause and fix. The main ones were a DC code sweep that needed
gmin stepping at every code (the linearity bench holds codes in a transient
instead), ngspice time-step failures on clk and range_q at code edges, whose
cause was not found and which the benches avoid by their integration
settings, range-switch leakage at ff and 85 C, which long switches cured, and
the tail of vsh after a code change, which four times the decoupling cured.
The items still open are listed in ``signoff/pending`` and in section 11.

11 Open items
=============

Every row of the specification is met. The items below are aims of the
design and of its benches that are not met, and they stay in
``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - state
   * - linearity run time
     - A run of both ranges takes 5.9 CPU minutes alone at tt and 4.9 to 5.9
       under the load of CI, against the 4 that the plan gives it. Backward
       Euler without the threshold net, the Gray order and the 12-transistor
       driver took it down from 9.3 to 9.7 (failure notes 1.17 and 1.18).
   * - model run time
     - 7.4 CPU minutes alone and 5.9 to 6.2 under the load of CI, against 5,
       because it holds a transistor sweep of both ranges.
   * - glitch run time
     - 2.3 CPU minutes alone at ss_cold and 2.1 to 2.25 under the load of
       CI, against 2.
   * - CI run time
     - ``.ci/run`` took 31.9 minutes on 8 cores and 228.6 CPU minutes in the
       run of section 3.1, 30.7 minutes and 215.1 CPU minutes on commit
       11e3e3e and 34.9 minutes and 246.3 CPU minutes on commit b7dcca9,
       with the same circuits, against 30 minutes and 200 CPU minutes.
   * - function at vdda 1.08 V and vddd 1.32 V
     - Run once outside CI, it stopped with "timestep too small" on clk with
       the options of CI, and read 0.1145 LSB with ``cshunt=1e-16`` (failure
       note 1.21).

12 Plots
========

The plots of this datasheet are written by ``make plots`` (``tools/plots.py``)
from the bench output of a ``signoff run`` folder and of ``make
model-record``. Those committed here were made from the CI run of commit
11e3e3e, whose figures equal those of the run of section 3.1, and from the
record of section 8.1. The layout picture is written by ``make
layout-png``.
