==========================
puflin design review table
==========================

1 Findings
==========

The plan was reviewed before design work by readers who had no part in it.
Each finding below is a failing case that they worked through, with its
severity, the fix that the design carries, and the test or run that covers it.
The last column says plainly where that test or run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R1
     - vbp carries about 384 unit gates, so a low-to-high range change slews
       for 80 to 160 ns and a code sampled 200 ns later reads 15 to 38 LSB
       low. An unclocked range pin also moved out in mid-period.
     - serious
     - The range is registered with the code, now as the two enables
       ``en_mid`` and ``en_low``, latched on the update edge like the switch
       inputs, and reaches the mirror through vdda buffers. The function
       bench holds code 0 for 16 periods after each of its range changes.
     - ``range_change`` bench, the core alone with the clock running, at
       every corner, read by the project's row ``range_settle`` (at most
       1.5 us). It prints the settling time of each of the six changes between
       the three ranges and ``range_settle_ns``, the slowest, from the dump
       net. Built. In the CI run of README section 2.1 the slowest change
       read 1200.4, 1200.7 and 1250.5 ns at tt, ss_cold and ff_hot. The
       ``function`` bench prints its two changes in the whole circuit, 400 mV
       to 200 mV and 200 mV to 100 mV, which read within 1 ns of the core
       alone in the same run, except 400 mV to 200 mV at ss_cold, 750.4
       against 650.4 ns, two clock edges later, which was not broken down.
       The core alone can read one clock edge short of
       the whole circuit, because it lacks the decoder's share of the clock
       feedthrough on dump (failure notes 1.19 and 1.20).
   * - R2
     - A unit-sized cascode needs 0.20 V, so at out = 0.5 V and 1.08 V the
       stack asks for 0.60 V of 0.58 V and the saturation row fails.
     - serious
     - The cascode is its own device, 2.6/1 um per unit (five times the
       unit's W/L), in the reference stacks and in every cell.
     - ``headroom`` bench at 1.08 V and 0 C at every corner. It prints the
       segment 31 stack voltages at out = 0.5 V (``vds_unit_v``,
       ``vds_cascode_v``, ``vds_switch_v``) and beside them the Vdsat of the
       unit and of the cascode, read on replica devices of the bench whose
       terminals follow them (``vdsat_unit_v``, ``vdsat_cascode_v``, finding
       R16). Built.
   * - R3
     - A reduced-swing on level near 0.3 V lifts the switch common node
       above the cascode source at ss_cold, so every cell leaves saturation.
     - serious
     - The switch is driven to vss to turn on. The reduced swing is on the
       off side, where ``vsh`` from the bias generator sits one PMOS Vsg
       below vdda.
     - ``headroom`` bench prints ``vsh_v`` and ``com_msb_v`` at every corner,
       and ``make crossings`` runs it at ss, 1.08 V, 85 C (README section
       2.3). Built.
   * - R4
     - The 2 kOhm load is inside the IP, so subtracting a nominal load from
       the forced current leaves errors of 1.5 to 37 LSB.
     - serious
     - The headroom bench forces out on two cores in one deck, one at code 0
       and one at code 255, and takes the array current as the difference.
     - pytest case: both sweeps at code 0 read 0.00 +- 0.01 LSB. Built.
   * - R5
     - A binary-cell fault planted in the unit array is never simulated once
       the extracted array replaces its schematic.
     - serious
     - Circuit faults go into blocks that stay schematic: the bias-generator
       replica and the count of always-on reference stacks. Once the mirror
       was drawn, its fault patches the schematic and the layout script
       together (R13).
     - ``[[fault]]`` entries in ``signoff/puflin.toml``, run by ``signoff
       run`` with the array's layout key set. The bias-replica fault fails
       the saturation row. The reference-stack fault
       (``tests/faults/ref_stacks.patch``) sets the 400 mV range with 31
       stacks and fails the project's row ``model_fs_ratio`` (4.13 against
       4.00 within 1 %), 4.130 in the CI run of commit c1136e0 with the
       mirror drawn. In the CI run of commit 3f079da, which ran it on the
       model bench, the transistor sweep of the same run read 4.125 too,
       outside fs_ratio. Built.
   * - R6
     - With vdda at 1.32 V and vddd at 1.08 V, range switches driven from
       vddd logic leak about 10 % of iref and fs_ratio falls to about 3.6.
     - serious
     - Each range enable enters the vdda domain through two vdda inverters,
       and the drivers swing from vss to vsh.
     - ``make crossings`` with vdda 1.32 V and vddd 1.08 V, and the reverse,
       reading saturation, fs_ratio, INL, DNL and settling (README section
       2.3), now with the 200 mV range and its two ratios. Built. ``make
       function-split`` ran the function bench once at both split supplies.
       On the circuit with the 3.1 uA vsh branch it read 0.1375 LSB with vdda
       high, and with vddd high it stopped on "timestep too small" at clk with
       the options of CI (failure note 1.21). On the sources of commit
       b3d7c02, with the three ranges and the drawn mirror, it read 0.0445 and
       0.0424 LSB (README section 2.3).
   * - R7
     - A transient that starts from zero supplies pulls iref toward -250 V
       and can end in a transient operating point with metastable latches.
     - serious
     - Transient benches start from a converged operating point with rst_n
       and clk low. Their post scripts fail on ngspice's transient fallback.
     - ``tools.oplog`` in the post script of every transient bench. Built.
       ``make step-late`` runs the step 1 us later. On the sources of commit
       2a033a7 it read settle_ns of 65.764, 72.691 and 60.429 ns at tt,
       ss_cold and ff_hot, against 65.763, 72.690 and 60.429 ns from the step
       bench in the CI run of commit 8d93b24.
       ``make power-up`` ramps both supplies and iref from 0 V, recorded on
       the sources of commit 3689b84 (README section 2.4). Built.
   * - R8
     - A reference step with a fitted delay and tau absorbs the glitch, so a
       true 10.9 pV s read -2.4 pV s.
     - serious for its figure
     - The reference is the 0 to 255 step of the same run, scaled and aligned
       on its own update edge, with nothing fitted.
     - pytest cases for a known pulse, a doubled pulse, the reversed order
       and a clean step. Built.
   * - R9
     - The low-range DNL budget compared one sigma with the worst of 30
       samples, so the 0.25 LSB stretch row missed with about 25 % chance.
     - minor
     - Units are 2.2/4.2 um (9.24 um2).
     - The stretch row ``dnl_low_mismatch`` reads the model on the
       extracted blocks characterised at DC at each of the 30 seeds
       (``model_blocks``), 0.1314 LSB at worst in the CI run of README
       section 2.1, and
       ``make mismatch-low`` sweeps the 100 mV range on transistors at the
       same seeds (README section 2.6). Built. The model over 300 seeds
       (``make model-record``, datasheet section 8.1) put the worst
       low-range DNL at 0.170 LSB on the sources of commit 1a23e14, with the
       three ranges and the drawn mirror.
   * - R10
     - C_out left out the common nodes of the on cells, which follow out.
     - minor
     - C_out is budgeted at 1.5 pF, common nodes included, and later
       limited to 0.75 pF (R18).
     - ``step`` bench at ss_cold, and at ss, 1.08 V, 85 C and ff MOS with
       wcs passives in ``make crossings``. The ``cout`` bench takes C_out
       from the pole of the out impedance at code 255 with no threshold net,
       and the project's row ``cout`` holds it in CI (R18). Built.

2 Findings on the work beyond the specification
===============================================

The plan was revised for a third range, the drawn blocks that follow the unit
array and a simulation budget, and one more reading worked concrete cases
through the revision against the circuit as built. Its findings are below.
The 200 mV range and the drawn mirror are built. The steering array, the
switch driver and the load are not drawn yet, so the tests that need them are
still to come, and the last column says which.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R11
     - The 400 mV to 100 mV change read 1500.24 ns at ff_hot against 1.5 us,
       although vbp alone settles it in about 0.6 us. The bias copy carried
       four units of the range's unit current, so vsh and its four plates
       followed a current that fell to 0.78 uA, and that tail set the figure.
     - serious
     - The bias copy switches with the mirror's groups, four units on the
       400 mV range, eight on the 200 mV range and sixteen on the 100 mV
       range, so every branch of the bias generator carries 3.1 uA on every
       range.
     - ``range_change`` bench of the core alone at every corner, printing the
       settling time of each of the six changes, and the row
       ``range_settle``. Built: the slowest of the six changes read 1200.4,
       1200.7 and 1250.5 ns at tt, ss_cold and ff_hot in the CI run of README
       section 2.1, and the bias generator holds 3.1 uA in the vbc branch on
       every range.
   * - R12
     - ``clocked_latch`` was defined only inside the driver's file, so a drawn
       driver would leave the range latch of the core without a subcircuit.
     - serious
     - The clocked latch is a leaf with a file of its own,
       ``spice/clocked_latch.spice``, called by the driver and by the two
       range-enable latches, and listed as a cell of its own in
       ``signoff/puflin.toml``. The schematic driver is included by the decks
       rather than listed, because signoff writes a listed parent's listed
       children again with it, and the latch was then defined twice in every
       run.
     - Built with the driver drawn. ``signoff/puflin.toml`` lists the driver
       with its layout, so every bench of the core simulates its flat
       extraction 34 times, and the two range-enable latches call
       ``spice/clocked_latch.spice``, which is listed on its own. Every bench
       of CI ran so at every corner in the CI run of README section 2.1. The
       driver's own configuration, ``signoff/switch_driver.toml``, matches
       the driver's schematic with the listed latch against its flat layout.
   * - R13
     - ``ref_stacks`` patches only the mirror's schematic. Once the mirror is
       drawn its extraction is simulated and the fault is no longer caught.
     - serious
     - A circuit fault in a drawn block patches its schematic and its layout
       script together and is built with ``make layout``.
     - Built for the mirror: ``ref_stacks`` patches ``spice/ref_mirror.spice``
       and ``layout/ref_mirror.tcl`` together and is built with
       ``make layout``, so LVS still matches and the extraction carries 31
       always-on units. ``signoff run`` on ``signoff/puflin.toml`` with the
       mirror drawn reports it caught by ``model_fs_ratio`` (README section
       2.1). ``bias_replica`` still patches the schematic alone, which is
       simulated as long as the bias generator is not drawn.
   * - R14
     - The budgets did not add up: a function bench with six range changes,
       the model bench over three ranges and the 200 mV range over the
       mismatch run summed past 200 CPU minutes.
     - serious
     - The 200 mV range stays out of the mismatch run and gets a linearity
       bench of its own. The function bench visits each range once, and the
       range changes are measured on the core alone.
     - Built: the ``linearity_mid`` bench at the three corners, the function
       bench with the three ranges once each, and the ``range_change`` bench
       with the six changes. README section 2.1 gives the CPU minutes of a
       clean-clone CI run and section 4 each run's share. The sum did not
       hold: that run took 208.0 CPU minutes and 32.3 minutes against 200
       and 30, with the function bench at 10.3 to 11.8 minutes against 8, the
       range changes at 4.2 to 4.7 against 3 and the model bench at 11.0 and
       10.8 against 9, and the overrun is listed in ``signoff/pending``
       (failure note 1.28).
   * - R15
     - A 256-code sweep within 1.5 CPU minutes leaves 23 iterations a code,
       below the floor of about 30, and a cascode drawn under each of 128
       reference units would add 126 devices.
     - serious
     - The sweep is budgeted at 2 CPU minutes a range, a sweep with other
       rules shows its DC agreement again, and cascodes and switches are
       drawn as one multi-finger device for each group or cell.
     - Linearity bench CPU minutes alone and under the load of CI (README
       section 4), and ``make dc-points`` at tt and ss_cold (failure note
       1.1). The sweep costs about 2.5 to 3 CPU minutes a range (failure
       note 1.17), over the 2 minutes of this finding, and the budget of the
       plan was rebased on that measured cost after R19. The drawn mirror
       has one cascode and one switch a group, drawn with 4, 4 and 8 wide
       fingers because Magic extracts each finger as a device, so it adds
       32 finger devices and 52 dummies to the 142 devices of its schematic
       and costs 6 % more a run (failure note 1.27). ``make dc-points`` on
       commit a95e80b read the held levels within 0.0030 LSB of DC at tt and
       0.0028 LSB at ss_cold (README section 4). The linearity bench took
       6.6, 7.1 and 6.3 minutes of analysis under CI in the run of README
       section 2.1, against 6.
   * - R16
     - The headroom bench reads Vdsat on ``xref.xon1.xu1`` and on the
       cascode of cell t31, whose names a drawn mirror or steering array
       renumbers.
     - minor
     - A bench reads an internal figure on a replica device of its own,
       biased like the device it stands for.
     - Built: the headroom bench reads both Vdsat values on replica devices
       of its own, whose gate, source and drain follow the unit and the
       cascode of segment 31 through voltage-controlled sources, with the
       mirror, the steering array and the drivers drawn. The replica cascode
       has the two 10.4 um fingers of the drawn one, and its drain follows
       ``com_t31``, which the extraction keeps under the schematic's net name.
       The headroom bench printed both values at every corner in the CI run
       of README section 2.1.

3 Findings on the 10-bit mode
=============================

The plan gained a 10-bit mode that splits the spare unit into a half and a
quarter unit, and one more reading worked concrete cases through it against
the circuit as built and its measured figures. Its findings are below. The
10-bit mode itself is not built, so the tests of its own rows are still to
come, and the last column says which.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R17
     - Code 1 of the 100 mV range, 98 ns after the fall from code 255, read
       0.135 LSB at ss_cold where a single pole leaves 0.058 LSB. vsh dipped
       33 mV at every full-scale change and recovered with about 77 ns,
       coupling into out through the off switches, so the same fall in the
       10-bit mode would end 0.54 LSB10 from its level.
     - serious
     - The vsh diode carries 25 uA, eight times the copy's current, so vsh
       recovers within about 50 ns (failure note 1.25).
     - ``function`` bench at every corner, read by the project's row
       ``fall_tail`` (at most 0.09 LSB on the 100 mV range): 0.0387, 0.0727 and 0.0261 LSB at tt, ss_cold and ff_hot
       in the CI run of README section 2.1. Built. The step bench with
       rises and falls on both ranges against 0.5 LSB10 is part of the 10-bit
       mode and is not built.
   * - R18
     - With 1.5 pF allowed on out, the 10-bit step would take 109 ns at
       ss_cold and 113 ns at the hot wcs crossing, while the 8-bit row still
       passes. The 10-bit row holds only while C_out stays under about
       0.76 pF.
     - serious
     - C_out is limited to 0.75 pF at every corner and crossing.
     - ``cout`` bench at every corner, read by the project's row ``cout``
       (at most 0.75 pF): 0.287, 0.279 and 0.381 pF at tt, ss_cold and ff_hot in the CI run of README section 2.1,
       with the five drawn blocks extracted. Built. The 10-bit step at the ff
       MOS, wcs passives crossing is part of the 10-bit mode and is not
       built.
   * - R19
     - The budget table summed to exactly 200 CPU minutes with every budget
       met, while the measured costs gave about 255 to 275 before the 10-bit
       mode.
     - serious
     - The 30 mismatch samples sweep the 400 mV range alone (``mismatch``
       bench), which the one binding row over mismatch reads. The low-range
       DNL over mismatch is read on the model with the extracted blocks
       characterised at DC at the same seeds (``model_blocks``), and the
       transistor sweep of the 100 mV range over those seeds is ``make
       mismatch-low``.
     - ``.ci/run`` on a clean clone, with each run's CPU minutes in README
       section 4. Built. The run of commit 8d93b24 took 23.2 minutes and
       153.0 CPU minutes. With the third range and the five drawn blocks the run
       of README section 2.1 took 32.3 minutes and 208.0 CPU minutes, over the
       budget, which ``signoff/pending`` lists (failure note 1.28). ``make
       mismatch-low`` is recorded in README section 2.6 beside the model's
       figure. Built.
   * - R20
     - The plan compared LSB10 with the kT/C noise (28 uV), while ``.noise``
       reads 55 uV rms at code 255 of the 100 mV range at tt, so LSB10 there
       is 1.8 times the rms noise, not 3.5 times.
     - minor
     - The noise of each range is given in LSB and in LSB10.
     - ``make noise`` at codes 128 and 255 of each range, in LSB and LSB10
       (datasheet section 6). Built for the 8-bit codes. Codes 512 and 1023
       of the 10-bit mode are the same levels, and the bench reads them as
       codes 128 and 255.
