======================
puflin design failures
======================

1 Notes
=======

Each failure met while the design was built is kept here with its cause and
its fix.

1.1 DC code sweep through the switch drivers
--------------------------------------------

A ``.dc`` sweep of the code, with B sources on the 34 driver inputs, needed
dynamic gmin stepping at every code and took about 4.5 s a point, or 38
minutes for the 512 points of both ranges. A one-cell deck showed the cause.
When a switch pair flips, the first Newton step turns the cascode off, and the
unit drain is then fed by a current source alone. No tolerance or ``itl2``
setting avoided it, and only a 1 MOhm shunt on that node did, which would
corrupt the measurement. The linearity bench therefore holds each code in
a transient with clk low (``tools/sweep.py``), which is a settled static
point of the circuit, and samples out 1 ns before the next code.

``make dc-points`` compares those held levels with operating points of the
same core (``benches/dc_points.spice``, one ``op`` for each code) at codes 0,
1, 127, 128, 254 and 255 of both ranges. The sweep now holds each code 60 ns
in a Gray order, with backward Euler and no threshold net (notes 1.17 and
1.18). The table below gives held - DC in LSB of each range, from one run at
tt and one at ss_cold on the sources of commit c475001, with the extracted
array.

.. list-table::
   :header-rows: 1

   * - range, corner
     - 0
     - 1
     - 127
     - 128
     - 254
     - 255
   * - 400 mV, tt
     - 0.000
     - 0.000
     - 0.001
     - 0.001
     - 0.002
     - 0.001
   * - 100 mV, tt
     - 0.000
     - 0.001
     - 0.005
     - 0.006
     - 0.006
     - 0.006
   * - 400 mV, ss_cold
     - 0.000
     - 0.000
     - 0.001
     - 0.001
     - 0.002
     - 0.001
   * - 100 mV, ss_cold
     - 0.000
     - 0.001
     - 0.004
     - 0.005
     - 0.005
     - 0.005

Every point agrees within 0.0061 LSB, and every held level lies above its DC
level, by the vsh pumping of note 1.18. The sweep of the first cut held each
code 50 ns into the 5 pF net, with trap integration, and agreed within
0.0074 LSB at tt on the sources of commit c6226aa, its levels lying about
0.006 LSB low, which is what the 5 pF net leaves of a 1 LSB step after 49 ns.
Its largest DNL and INL of the nominal corners sat at code 1 for that reason.
In the CI run of commit 9f3caa4 they were 0.019 and 0.022 LSB of the 100 mV
range at ss_cold, where the wcs resistor slows the net. That lag is why the
static rows of the CI run of commit 49cb2a4, made with the present sweep, are
lower, and why their largest DNL and INL of the nominal corners sit in
mid-range. With gear integration at ``trtol=20`` the held levels of that cut
lay 0.010 to 0.026 LSB above DC, and with one vsh plate up to 0.074 LSB above
it.

1.2 Transient tolerance
-----------------------

``reltol=1e-4`` with gear integration took six times as many time points as
the default ``reltol`` on the core, with the same settled levels. The benches
of the core alone (the linearity bench) keep the default ``reltol``, gear
integration and ``trtol=20``. On the whole circuit, ``trtol=20`` ended the
function and glitch runs with "timestep too small" on the clk node when all
eight code inputs changed at once, and the default ``reltol`` did the same in
the step run at ff_hot. The whole-circuit benches therefore ran gear
integration with ``reltol=1e-4``, as the kit's own notes advise. Notes 1.8
and 1.13 give the options that replaced both.

1.3 Switch driver
-----------------

The first driver had 44 transistors (an OAI21 latch and NMOS followers from
vsh), which made the drivers about 70 % of the core's devices and its
transients too slow for the simulation budget. It was replaced by a
16-transistor clocked-inverter latch with a skewed output stage on vsh.

``make driver`` runs one driver with 30 fF loads on the vsh of its own bias
generator. At tt, ss_cold and ff_hot the gates cross at 0.13, 0.00 and 0.27
of vsh, 0.46, 0.92 and 0.31 ns after the falling clock edge, and the falling
gate takes 0.14, 0.19 and 0.13 ns from 90 % to 10 %. The rising gate, which
turns a switch off, takes 1.10, 11.2 and 0.42 ns from 10 % to 90 %, because
its PMOS pull-up sees a Vsg of only vsh (0.58 V at ss_cold). This misses the
1 ns edge of the plan at tt and ss_cold, and stays in ``signoff/pending``.
The step still settles in 71 ns at ss_cold in the CI run of commit 4b9fb27.

NMOS followers from vsh, gated through a slow inverter pair, brought the
rise at ss_cold to 3.7 ns with the crossing at 0.19 of vsh (26 transistors).
With them the function run of CI stopped with "timestep too small" on the
clk node at tt and at ff_hot, so that version was taken back out.

The 1 ns edge of the plan was withdrawn afterwards, because the settling and
glitch rows that it served are met at every corner. The measured edges stay
in the README.

The 34 drivers still held 544 of the core's 1,125 or so transistors, and the
cost of every transient follows the number of devices. The latch was
therefore rebuilt from a transmission gate that is open while clk is low,
with its own clock inverter, a storage inverter and a keeper of minimum width
and 1 um (PMOS) and 2 um (NMOS) length, so a driver now has 12 transistors.
The output stage is unchanged. The gate's PMOS takes clk itself, so it opens
first on the update edge and closes first on the rising edge, as the input
PMOS of the clocked inverter did.

q is now the node behind the gate, and it moves one inverter delay ahead of
qn, which is the reverse of the clocked-inverter latch. The first cut had
the gate and the storage inverter 0.3 um wide. On a 1 to 0 change gd, which
follows qn, then fell only after go had begun to rise, and the gates crossed
at 0.17, 0.01 and 0.33 of vsh. A 0.8 um pull-up in the storage inverter and
a 0.9 um PMOS in the gate brought the crossing back below that of the
16-transistor driver. The table below compares the two drivers in ``make driver``, each
entry given as 16 transistors / 12 transistors.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gate crossing, fraction of vsh
     - 0.130 / 0.119
     - 0.002 / 0.002
     - 0.271 / 0.255
   * - crossing after the falling clock edge (ns)
     - 0.46 / 0.36
     - 0.92 / 0.76
     - 0.31 / 0.25
   * - switch-off gate rise, 10 % to 90 % (ns)
     - 1.06 / 1.05
     - 10.6 / 10.6
     - 0.41 / 0.40
   * - switch-on gate fall, 90 % to 10 % (ns)
     - 0.142 / 0.154
     - 0.192 / 0.201
     - 0.127 / 0.142

The switch-on fall is 5 to 12 % slower, because q now follows the clock ramp
through the gate where it was the output of an inverter. The table below
compares the rows that the driver serves. The 16-transistor figures are
those of the CI run of commit 9f3caa4, and the 12-transistor
figures come from one run of each bench with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - settling, step 0 to 255 (ns)
     - 66.0 / 65.9
     - 73.1 / 72.9
     - 60.7 / 60.6
   * - glitch area (pV s)
     - 1.079 / 0.385
     - 1.175 / 0.982
     - 0.892 / 0.318

The glitch area fell because the out switches now change in the other order.
The clocked inverter let q fall at once on the update edge but rise only
after its clkn, so the switches that turn off moved ahead of those that turn
on. The gate's PMOS now lifts q on clk, and its NMOS pulls q down after clkn,
so the switches that turn on lead. At tt the linearity run read a DNL of
0.0067 and 0.0081 LSB on the 400 mV and 100 mV ranges, against 0.0073 and
0.0088 LSB before, and fs_ratio stayed at 3.997.

The gate must overpower the keeper at every corner. With q held at vddd/2
and the loop open, the gate carries 16 to 26 times the keeper PMOS's current
and 13 to 24 times the keeper NMOS's, least at ss_cold. Fed through 200 Ohm,
it pulls q to within 26 mV of vddd and 18 mV of vss against the keeper. The
closed gate leaks 4.4 nA at ff_hot against 6.2 uA in the weaker keeper
device, and a latch held its state within 1 mV for 2 us against the opposite
d at ff_hot and ss_cold.

ngspice reported these analysis times at tt, each from one run on the same
shared machine (16 transistors / 12 transistors): step 109.2 / 93.5 s,
glitch 243.9 / 205.4 s and linearity 523.3 / 461.7 s, or 12 to 16 % less.

The range latch uses the same cell. Its q, which only the keeper holds while
clk is high, drives only the gates of the range buffer. The linearity run
changes the range with the latch open and read the full-scale ratio above.
The function bench, which changes the range with the clock running, has not
been run with this latch.

1.4 Power measure
-----------------

A ``.meas ... param=`` line that combined two averages failed in ngspice
(``insertnumber: fails``) when the run was started from the control
section. The step bench now computes power with ``meas`` and ``let`` inside
the control section.

1.5 Range bit ahead of the update edge
--------------------------------------

The first function run read 42 LSB at the last level of the 400 mV range.
The registered range bit went straight to the mirror, so the range change
began at the rising clock edge, 50 ns before that level was sampled and
before the switches moved. A latch that is open while clk is low
now passes the range bit, so the mirror moves on the update edge together
with the switches. It first was a copy of the driver's latch in a file of its
own. Both now use the leaf cell ``clocked_latch``
(``spice/clocked_latch.spice``).

1.6 Timestep too small on the clk node
--------------------------------------

With gear integration and ``reltol=1e-4`` the function run at ff_hot still
stopped with "timestep too small" on the clk node when seven code inputs
changed at once. ``cshunt=1e-17`` (0.01 fF from every node to ground, three
orders below any wire load of the schematic) let it pass, which points at a
node with no capacitance of its own. The whole-circuit benches keep
``cshunt=1e-17``. The function run then takes 11.5 minutes at ff_hot, over
the 10 minute budget of a transient. With the default ``reltol`` it took 6.6
minutes and gave the same worst level error (0.335 against 0.333 LSB), but a
high-to-low range settling time 200 ns shorter, so the tighter tolerance was
kept for that figure.

1.7 Range-switch leakage
------------------------

fs_ratio read 3.962 at ff_hot, 1 % from its limit. An operating point of
``ref_mirror`` with ``bias_gen`` on the 400 mV range showed why: the 96 off
range switches (0.13 um long, gates at vdda) passed 208 nA into vbp at ff
and 85 C, which is 0.83 % of iref taken from the 32 stacks that set the unit
current. With the switches 1 um long the same point gives 17 nA (0.07 %), and
2.3 nA at tt becomes 0.23 nA. The range switch carries a fifth of a unit's
current only on the 100 mV range, and its drop is absorbed by the cascode, so
the length costs nothing but gate area on the range buffer.

1.8 Whole-circuit transients too slow for CI
--------------------------------------------

On a 2.0 GHz machine under the full load of CI the function run at ss_cold
did not finish within signoff's 30 minutes, so CI failed on the speed of the
machine. ngspice spends over 90 % of a transient in device evaluation, so the
cost is the number of Newton iterations times the number of devices. The
step bench at ss_cold gave these counts for 0.95 us.

.. list-table::
   :header-rows: 1

   * - options
     - time points
     - iterations
   * - gear, ``reltol=1e-4``, ``cshunt=1e-17`` (first cut)
     - 1250
     - 3887
   * - the same with ``klu``
     - 1252
     - 3883
   * - gear, default ``reltol``, ``cshunt=1e-17``, ``klu``
     - 824
     - 2367
   * - the same with ``abstol=1e-10`` and ``vntol=1e-5``
     - 837
     - 2344
   * - the same with ``trtol=20``
     - 741
     - 2164

KLU cut the time of an iteration by about 20 %, and the default ``reltol``
cut the iterations by 40 %, with settle_ns within 0.06 ns. Looser ``abstol``,
``vntol``, ``trtol`` or ``reltol=2e-3`` gained at most another 10 %.

The default ``reltol`` then failed in CI. With the extracted array, the
function run at tt stopped with "timestep too small" on clk at 675 ns, where
two code inputs change while clk is low. A 0.8 us cut of that run failed the
same way with ``cshunt=1e-16``, without KLU and with ``rshunt=1e12``, and
passed with trap integration, with ``reltol=3e-4`` or ``1e-4``, and with gear
and no ``cshunt``. Over the whole function run, trap stopped the same way at
ss_cold (1.38 us) and ff_hot (3.68 us), and gear without ``cshunt`` at ss_cold
(475 ns). Every failure is at the edge of a code input with clk low, and the
node that ngspice names is always clk. The cause was not found. Gear with
``reltol=3e-4``, ``cshunt=1e-17`` and KLU passed the function run at all
three corners, so the whole-circuit benches run with it. The function run
then took 12.6 CPU minutes alone at ss_cold, against 10 allowed, which is
listed in ``signoff/pending``. The decoder nets
were given wire-load estimates
at the same time (1 fF, 0.5 fF for each pin and 5 fF on the outputs, written
by ``flow/spice_netlist.tcl``). They did not change the number of time
points, and they raised the vddd power in the step run by
about 6 %.

With the default ``reltol`` and the first vsh decoupling, the function run at
ss_cold took 6591 time points in place of 11007, with the same worst level
error (0.310 against 0.311 LSB). Its range-change figures
moved from 1000 and 1250 ns to 950 and 1250 ns. Both are the time of a clock
edge, because the clock feedthrough on dump is what last leaves the band, so
the figure moves in steps of 50 ns when the tolerance changes.

1.9 Tail of vsh after a code change
-----------------------------------

The held levels of the linearity bench lay up to 0.074 LSB above the DC
operating points on the 100 mV range. Saving the bias nodes showed the
cause. Every rising switch gate draws its charge from vsh, so vsh dipped by 2
to 9 mV at each code change and recovered with a time constant of about 95 ns
on the 400 mV range and 155 ns on the 100 mV range. While it recovers, the
off switches couple its slope into out and dump. Four plates of 40 um in
place of one cut the worst difference to 0.026 LSB, still with gear at
``trtol=20`` (note 1.1).

1.10 Dump spikes
----------------

dump has 2 kOhm and little capacitance, so it swings to -0.30 V and to
+0.43 V for less than 1 ns when many switch pairs change at once. A run of
codes 0, 255, 0, 127, 128 and 127 at tt, saving the common node and the unit
drain of five cells, showed that no device leaves its region. The cascode kept
at least 0.37 V across it and the unit at least 0.30 V, against about 0.1 V and
0.2 V needed, and the common nodes stayed between 0.42 and 0.53 V. rppd has no
junction in the kit's model, so -0.3 V on dump forward-biases nothing. A MIM
capacitor on dump of 1 pF moved settle_ns from 64.16 to 64.31 ns and the glitch
area from 2.00 to 1.97 pV s, and one of 5 pF stopped a run with "timestep too
small" on clk. dump therefore keeps only its wiring.

1.11 Linearity run time
-----------------------

The linearity run was to take half its first time, and it does not. A run
holds 512 codes, and each code costs about 20 time points and 80 Newton
iterations, most of them at the two break points of the 0.5 ns input edges,
where the latches switch. The attempts below were made at ss_cold.

* KLU: 4 % faster, the same figures. Kept.
* No maximum time step: slower. The run had used more time than the whole
  run with a 10 ns step when it was stopped.
* A 20 ns hold with no threshold net: 13 % fewer time points, but DNL of the
  400 mV range rose from 0.006 to 0.032 LSB, so the levels were not settled.
* Looser ``reltol``, ``abstol``, ``vntol`` or ``trtol`` on the step bench cut
  the time points by at most 10 %.
* A ``.dc`` sweep in place of the transient, with each driver input ramped
  over four steps a code so that every switch pair moves in small steps,
  with ``rshunt=1e12`` and ``itl2=200``: on the first 30 codes of the
  400 mV range at tt, 45 of the 121 points still needed gmin stepping, and
  the sweep took 36,630 iterations and 8.1 CPU minutes, about as long as the
  whole transient run of 512 codes. The cause is that of note 1.1.

The bench keeps its 50 ns hold and 10 ns step. It later moved to trap
integration for the failure of note 1.13, which left its cost about the same
(a mean of 7.8 CPU minutes a mismatch run under the load of CI, against 7.9
with gear). The miss is listed in ``signoff/pending``, together with the
time of the whole CI run. That was 44.4 minutes before the model and the
decoder's benches were added, and 55.9 minutes with them in the CI run of
commit 9f3caa4, because the model bench holds a linearity sweep of its own
for each of its two seeds. The 33 linearity runs took 284 and the two model
runs 25 of its 373 CPU minutes. Note 1.17 gives the attempts that followed
and the sweep that replaced this one, and note 1.23 the time of the later CI
runs.

1.12 Range change at ff_hot
---------------------------

With the four vsh plates of note 1.9 and ``reltol=3e-4``, the function bench
reads the change from the 400 mV to the 100 mV range at ff_hot as 1500.24 ns,
against 1300 ns with one plate and the default ``reltol``. The design allows
1.5 us. The figure is the time of the last clock edge whose feedthrough on
dump leaves the 0.5 LSB band, so this is the edge 1.5 us after the change,
and the miss is one clock edge. vsh moves with the range, because its current
is a copy of four units, and with four plates it recovers more slowly. Which
of the two changes moved the figure was not run apart. The miss is listed in
``signoff/pending``.

1.13 Time step on range_q in a mismatch sample
----------------------------------------------

With the extracted array, the linearity run of mismatch sample 12 stopped with
"timestep too small" on range_q at 4.05 us, at the edge of a code input.
Run by hand, it failed the same way without KLU, with ``gmin=1e-10`` and with
``reltol=3e-4`` (at 1.05 us), and passed with gear at the default ``trtol``
and with trap integration at the default ``trtol``. The two passing runs
differ by up to 0.02 LSB in INL, and trap had agreed better with DC points on
a shortened sweep, so the linearity bench then ran trap with KLU, its held
levels within 0.0074 LSB of DC points. Like the failures of note 1.8, this
one is at a code edge on a node that only drives gates through 200 Ohm, and
its cause was not found. The sweep of note 1.17 runs backward Euler, and all
30 samples of the CI runs of commits 49cb2a4, 11e3e3e and b7dcca9 passed with
it, seed 12 among them.


1.14 Characterisation with out forced through a switch
------------------------------------------------------

The model bench first forced out through a 1 Ohm bench switch from a voltage
source, closed after the transistor sweep. Under the trap integration that
the linearity sweep needs (note 1.13), the 1 Ohm and the 5 pF threshold net
made a node that rang from one time point to the next, and the forcing
current swung by 0.3 mA, about 400 unit currents. The bench now holds out
near its target with a current source into out, which carries the load
current at the target less the nominal current of the cells that are on and
is 0 A, an open circuit, during the sweep. Under trap, out was read as the
mean of the last two time points before each sample, which cancelled a
remaining ringing of a few thousandths of an LSB. The bench now runs the
backward Euler of the sweep (note 1.17), which does not ring, and samples out
at each slot's end as the sweep does.

1.15 Cells characterised one at a time
--------------------------------------

With each cell switched on alone, an error common to every point at one
target of out, such as the recovery of vsh over about 0.4 us after a switch
moves, was counted once for every cell in a code. At tt the model then read
an INL of 0.021 LSB on the 100 mV range, and ``inl_error_lsb`` was 0.024 LSB,
in a run of the bench at tt before the change.
The cells are now turned on one at a time on top of those before, and each
cell's current is the step that it adds, so such an error enters once. The
same run then reads 0.0085 LSB, which is the lag of the transistor sweep at
code 1 (note 1.1).

1.16 Power grid of the smaller decoder
--------------------------------------

Once the decoder registered its inputs in place of its outputs, its flow run
stopped at the power grid with PDN-0185. At 40 % utilisation the core was
47.52 um wide. The kit's grid needs 53.6 um, because its TopMetal straps
start 13.6 um into the core and take 40 um as a group. At 30 % the core was
52.92 um wide and the run failed the same way. The decoder is now placed at
25 %.

1.17 Static sweep against its run time
--------------------------------------

The plan gives a linearity run 2 CPU minutes a range on one thread, and the
sweep of note 1.11 took about 10 minutes for both ranges. The attempts below
were run on the first 64 codes of the 400 mV range at tt, with the sources
of commit 32b4992 and the extracted array, seven runs side by side. Each
figure is ngspice's own count. The levels are compared with the first deck
of the table, whose held levels lie about 0.006 LSB below DC (note 1.1).

.. list-table::
   :header-rows: 1

   * - deck
     - iterations
     - CPU s
     - levels against the first deck (LSB)
   * - trap, 5 pF, 50 ns hold, 0.5 ns edges (the bench of note 1.11)
     - 5052
     - 80.0
     - 0
   * - the same without the 5 pF
     - 5052
     - 84.3
     - up to 0.029, trap ringing
   * - backward Euler (``maxord=1``, ``trtol=1000``), no 5 pF, 50 ns
     - 3887
     - 62.4
     - +0.008
   * - the same, 20 ns hold
     - 3523
     - 46.7
     - +0.013
   * - the same, 2 ns edges
     - stopped
     -
     - "timestep too small" on range_q
   * - the same, 5 ns edges, 25 ns hold, ``itl4=40``
     - 3604
     - 56.2
     - +0.012
   * - the same, 10 ns edges, 30 ns hold
     - 3937
     - 59.7
     - +0.010
   * - B sources holding a ``pwl`` of time, no break points
     - 4735
     - 74.5
     - up to 60, wrong
   * - EXP sources in series, one break point a transition
     - 8790
     - 116.9
     - up to 0.8, wrong
   * - backward Euler, 20 ns, looser ``abstol`` and ``vntol``
     - 3487
     - 56.4
     - +0.013
   * - backward Euler, 20 ns, codes in reflected Gray order
     - 3233
     - 45.1
     - +0.010
   * - the same with the drivers replaced by ideal E sources (a probe only)
     - 3006
     - 21.8
     - +0.008

A run with break points at every slot and no code change took exactly two
iterations a time point, 27 a code. A code change added about 23 more in the
Gray order and 28 in the count order, and ideal drivers still took 20 of
them, so most of the switching cost is in the steering cells and the unit
drains. After each 0.5 ns edge ngspice restarts the step at 0.04 ns and
doubles it, so about 14 time points a code are spent before the step reaches
the 10 ns that a settled level allows. Longer edges cut the time points but
made each one cost more iterations, the inputs without break points (B and
EXP sources) put Newton through whole switch events in one step and gave
wrong levels, and gear without the order cut at a break point stopped with
"timestep too small". The time of an iteration follows the device count:
the probe without the 544 driver devices took 7.3 ms an iteration against
13.9 ms.

The bench now holds the codes of each range in a reflected Gray order (one
driver moves a step), with backward Euler, the truncation test opened up and
no threshold net, which sets no static level. Its held levels were compared
again with DC operating points at tt and at ss_cold (note 1.1). The 60 ns
hold comes from note 1.18.

1.18 vsh pumped by the sweep
----------------------------

With codes 20 ns apart in the Gray order, the held levels of the 100 mV range
lay up to 0.019 LSB above DC at tt, and the error grew over the first 60
codes before it levelled off. Saving the bias nodes at code 56 after 64 codes
showed the cause. Every code change lifts one switch gate to vsh, which draws
its charge from vsh, and at one change every 20 ns vsh sat 5.6 mV below its
DC level. The off switches, whose gates sit at vsh, then let about 3 nA more
into out and into dump, which lifted both by 6.5 uV (0.017 LSB of the 100 mV
range, 0.004 LSB of the 400 mV range). The error scales with the rate of
changes. The table below gives it at code 56 of the 100 mV range, with the
bias copy of note 1.19.

.. list-table::
   :header-rows: 1

   * - hold (ns)
     - maximum step (ns)
     - held - DC (LSB)
     - iterations, 64 codes
   * - 20
     - 10
     - +0.017
     - 3228
   * - 40
     - 20
     - +0.008
     - 3310
   * - 50
     - 25
     - +0.006
     - 3430
   * - 60
     - 20
     - +0.005
     - 3436

A longer hold costs little, because the step has grown to its maximum by then.
The sweep holds each code 60 ns with a 20 ns maximum step. The same pumping
acts in the DAC whenever its code changes at a high rate, and it is smaller
there because a clocked code change comes at most every 100 ns.

1.19 Range change on the core alone
-----------------------------------

The function bench held code 0 for 20 periods after each of its two range
changes, and the second hold served only the settling figure of the change
back to the 400 mV range. The function bench now ends after the 13 codes of
the 100 mV range, and the ``range_change`` bench measures both changes on the
core alone. Its clock runs as in the whole-circuit benches, and range_q and
the driver inputs change 0.3 ns after the rising edge, as the decoder's
flip-flops drive them. Each change starts at code 0. A code 255 period after
a code 0 period on each range gives the LSB of the settling band, as in the
function bench. A nominal LSB would be 8 % off at ss_cold and 10 % off at
ff_hot, where the 400 mV range reads 0.437 V and 0.364 V. The bench keeps the transient
options of the whole-circuit benches, because the figure moves with the
tolerance (note 1.8).

The table below compares the settling of both benches. The whole-circuit
figures of the 100 mV to 400 mV change are those of the CI run of commit
9f3caa4, the last in which the function bench held that change.

.. list-table::
   :header-rows: 1

   * - corner
     - 400 mV to 100 mV, whole circuit (ns)
     - 400 mV to 100 mV, core alone (ns)
     - 100 mV to 400 mV, whole circuit (ns)
     - 100 mV to 400 mV, core alone (ns)
   * - tt
     - 1200.27
     - 1200.26
     - 1356
     - 1356.01
   * - ss_cold
     - 1100.37
     - 1100.34
     - 1304
     - 1304.09
   * - ff_hot
     - 1500.24
     - 1400.26
     - 1454
     - 1453.02

Between the clock edges dump settles the same way in both benches, within
0.002 LSB. The spikes that the clock edges leave on dump are larger in the
whole circuit, where the decoder's flip-flops switch on the same edges and
load the same clk net. At ff_hot the spike at the falling edge 1.5 us after
the change reaches -0.513 LSB in the whole circuit and -0.428 LSB on the core
alone, so the core alone reads that change 100 ns earlier. Where a clock edge
sets the figure, the core alone is therefore optimistic by up to one edge.
The function bench still prints the change that it holds
(``range_settle_high_to_low_ns``), so that the decoder's part stays visible.

A range_change run took 210, 208 and 223 CPU seconds at tt, ss_cold and
ff_hot, with five to seven other simulations on the machine, against the 2
minutes aimed at. Each period costs about 90 time points even at a constant
code. 50 of them are set by the 2 ns maximum step and most of the others by
the breakpoints of the two clock edges, and the two holds take 40 of the 46
periods. With a 5 ns maximum step the same runs read every figure within
0.05 ns and took 164, 121 and 179 CPU seconds, so the bench runs with the
5 ns step.

Under the same load the function run took 734, 643 and 797 CPU seconds at
tt, ss_cold and ff_hot. The 20 periods that were dropped were the cheapest of
the run, about 93 time points each against about 130 for a period that
changes the code, so the run is still over its budget.

1.20 Bias copy held on both ranges
----------------------------------

The bias copy carried four units of the range's unit current, so on the
100 mV range every branch of the bias generator fell to 0.78 uA, and vsh and
vbc moved with each range change (review finding R11). The copy now adds
twelve units behind the mirror's range switch on the 100 mV range, so every
branch carries 3.1 uA on both ranges. The ``range_change`` bench of the core
alone read the changes below, at the same 5 ns step, with the 16-transistor
driver and the decoder of note 1.16.

.. list-table::
   :header-rows: 1

   * - change
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
   * - 400 mV to 100 mV, copy of four units
     - 1200.26
     - 1100.34
     - 1400.26
   * - 400 mV to 100 mV, copy held at 3.1 uA
     - 1000.30
     - 750.18
     - 1500.30
   * - 100 mV to 400 mV, copy of four units
     - 1356.01
     - 1304.09
     - 1453.02
   * - 100 mV to 400 mV, copy held at 3.1 uA
     - 1250.30
     - 1204.70
     - 1150.20

Five of the six figures fell by 100 to 350 ns. The change to the 100 mV
range at ff_hot rose by one clock edge, because the feedthrough spike on dump
at the edge 1.5 us after the change now leaves the 0.5 LSB band, and it stays
listed in ``signoff/pending``. vsh now sits at its 400 mV level on the 100 mV
range too, one Vsg of a 3.1 uA diode below vdda where it was one Vsg of a
0.78 uA diode, so the switch-off edge of the drivers is slower there. The
function bench read a worst level error of 0.1352 LSB at code 1 of the
100 mV range at ss_cold against 0.1151 before, the residue of the step from
code 255 in the period before, still far inside the 1.5 LSB of the row. That
run also had the decoder of note 1.16 and the wire loads estimated from the
drawn array, and the three changes were not run apart, so the slower
switch-off edge is the likely cause but not a shown one. The CI run of
commit 49cb2a4 read 0.1260, 0.1347 and 0.1407 LSB at tt, ss_cold and ff_hot,
0.018 to 0.021 LSB above the 0.1079, 0.1151 and 0.1201 LSB of the CI run of
commit 9f3caa4.

fs_ratio at ff_hot fell from 3.991 in the CI run of commit 9f3caa4 to 3.977
in the CI run of commit 49cb2a4. DC operating points at ff_hot (``signoff
sim ... dc_points``, codes 0 and 255 of both ranges) give 3.9774 with the bias
copy held at 3.1 uA and 3.9915 on a copy of the same sources with the copy of
four units, so the bias copy moved it and the sweep reads it as DC does. The
100 mV range now reads 91.44 mV at full scale against 91.12 mV, while the
400 mV range is unchanged, so the array units of the 100 mV range run
0.35 % above the reference units. On the 100 mV range vbc now sits where it
sits on the 400 mV range, one Vsg of a 3.1 uA diode below vdda and lower than
before, so the cascodes of the reference stacks, whose drains sit near vbp,
keep less Vds than those of the array, whose drains follow out. That is the
likely mechanism, but no run read the cascode voltages. The ratio stays
inside the 2 % of its row and the 1 % of the model's row.

1.21 Time step on clk at the split supplies
-------------------------------------------

The function bench at vdda 1.08 V and vddd 1.32 V, run once outside CI with
``make function-split`` on the sources of commit c475001, stopped with
"timestep too small" on clk at 4.575 us, at the edge of a code input while clk
is low. It is the failure of note 1.8 again. The same deck run by hand
passed with ``cshunt=1e-16`` (worst level error 0.1145 LSB) and with
``reltol=1e-4`` (0.1139 LSB). A run with ``maxord=1`` was stopped unfinished
to free the machine for CI. The decks of CI keep ``reltol=3e-4`` and
``cshunt=1e-17``, with which the three corners of CI pass, because note 1.8
saw ``cshunt=1e-16`` fail where this one passed, and the cause is still not
found. The other split supply, vdda 1.32 V and vddd 1.08 V, read 0.1375 LSB
with the options of CI.

On the circuit whose vsh branch carries 25 uA (note 1.25, sources of commit
3689b84), ``make function-split`` finished at both split supplies with the
options of CI. It read a worst level error of 0.0446 LSB with vdda at 1.32 V
and vddd at 1.08 V, and 0.0425 LSB with vdda at 1.08 V and vddd at 1.32 V,
both at code 1 of the 100 mV range. The stop therefore depended on the
circuit as well as on the options, and its cause is still not found, so the
split supplies are run again whenever the circuit changes.

1.22 Mismatch draws follow the netlist
--------------------------------------

A mismatch seed gives the same draw only while the netlist ahead of the array
is unchanged. The mismatch rows of the CI run of commit 49cb2a4 take other
draws than those of the CI run of commit 9f3caa4, because devices were added
ahead of the array in the netlist. Seed 3, for one, read 0.150 LSB of INL
before the driver changed (note 1.3) and 0.077 LSB after. The worst of 30
seeds in the two runs is therefore the worst of two different samples, not of
the same seeds twice. The datasheet notes the same of the model's record of
300 seeds.

1.23 CI run time
----------------

CI aims at 30 minutes and 200 CPU minutes for ``bash .ci/run`` on the 8-core
machine, and every CI run below misses it, which is listed in
``signoff/pending``. The CI run of commit 9f3caa4 took 55.9 minutes and about
373 CPU minutes (note 1.11). The CI run of commit 49cb2a4 took 31.9 minutes
and 228.6 CPU minutes of all its processes. The same command ended the same
way with the same figures on clean clones of two later commits with the same
circuits: 11e3e3e, which adds the project's row ``range_settle`` as a gate
and changes only documents besides, and b7dcca9, which adds a pytest case, a
make fix and documents. The table below gives the time of the three runs.

.. list-table::
   :header-rows: 1

   * - commit
     - minutes
     - CPU minutes, all processes
     - ngspice analysis (CPU minutes)
     - linearity runs (CPU minutes)
   * - 49cb2a4
     - 31.9
     - 228.6
     - 221.1
     - 172.3
   * - 11e3e3e
     - 30.7
     - 215.1
     - 208.8
     - 164.2
   * - b7dcca9
     - 34.9
     - 246.3
     - 239.3
     - 185.2

The CPU minutes of the same circuits therefore scatter by about 15 % from one
CI run to the next on this machine.

Once the mismatch run swept the 400 mV range alone, CI met both aims. The
clean-clone run of commit 8d93b24 took 23.2 minutes and 153.0 CPU minutes
of all its processes, and that of commit 06fb005, which changes only
documents beyond it, took 22.2 minutes and 148.6 CPU minutes with the same
figures in every row. Both ended in SIGNOFF PASS.

The line "Total analysis time" that ``rusage time`` prints in ngspice 45 is
elapsed time, not CPU time. Two copies of one small deck pinned to the same
core with ``taskset`` each read 31 s of analysis time, while ``/usr/bin/time``
gave each 13 s of user and 2.4 s of system time. The per-run figures that the
README gives from ngspice's analysis time are therefore CPU minutes only
while no more runs than cores share the machine, as in CI, where signoff runs
one simulation a core. Runs made outside CI are timed with ``/usr/bin/time``
(user and system time of ``signoff sim`` and all that it starts), and CI as a
whole with ``/usr/bin/time`` over ``bash .ci/run``.

1.24 Step started late
----------------------

Transient benches start from a converged operating point with rst_n and clk
low (finding R7 of the design review). To show that the settling time does
not depend on how long the circuit had run, ``make step-late`` runs the step
of the step bench 1 us later. On the first cut, commit ad564a7 with the
schematic array, it read 64.154, 71.257 and 58.378 ns at tt, ss_cold and
ff_hot, within 0.01 ns of the step bench of the same sources. On the sources
of commit c475001 with the extracted array it read 65.801, 72.748 and
60.505 ns, against 65.801, 72.748 and 60.504 ns from the step bench in the CI
run of commit 49cb2a4 (README section 2.5).
On the sources of commit 2a033a7, with the 25 uA vsh branch, it read
65.764, 72.691 and 60.429 ns, against 65.763, 72.690 and 60.429 ns from the
step bench in the CI run of commit 8d93b24.

1.25 Tail of vsh after a full-scale fall
----------------------------------------

The function bench samples code 1 98 ns after the fall from code 255, and
that level read 0.126, 0.135 and 0.141 LSB of the 100 mV range from the
endpoint line at tt, ss_cold and ff_hot, where the 5 pF net's own pole leaves
0.054 LSB at most (ss_cold, 11.7 ns). The excess, about 40 uV, was the same
on both ranges, so it did not scale with the unit current. A copy of the
function deck that saves vsh and two switch gates and stops at 1 us showed
the cause at tt. Every switch pair that moves lifts one gate to vsh and draws
its charge from vsh, which dipped 33 mV at the fall and was still 9.3 mV low
98 ns later, because its diode carried only 3.1 uA against about 10 pF of
plates. The gates of the off switches follow vsh, and their overlap
capacitance couples its recovery into out. The rising gates themselves had
reached vsh within 0.2 mV after 20 ns at tt and 1.9 mV at ss_cold, so they
add nothing at 98 ns.

The vsh branch of the bias generator now carries eight times the copy's
current (25 uA) through a diode eight times as wide, so vsh keeps its level
and its impedance falls eightfold. The plates stay, because they set the
size of the dip. In the same copy of the deck vsh still dips 34 mV, but it is
3.8 mV low after 50 ns and within 0.2 mV after 98 ns at tt and ss_cold. The
diode is a single device without feedback, so it needs no stability or
start-up row. The table below gives the level error of code 1 after the fall
(``fall_error_high_lsb`` and ``fall_error_low_lsb``) from ``signoff sim`` of
the function bench, before on the sources of commit a779054 and after with
only the vsh branch changed, at four times and at eight times the current.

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
   * - 12.4 uA
     - not run
     - 0.067 / 0.114
     - 0.029 / 0.085
   * - 25 uA
     - 0.026 / 0.044
     - 0.057 / 0.078
     - 0.014 / 0.032

Four times the current left 0.114 LSB at ss_cold, so eight times was taken.
What remains at ss_cold is mostly the pole of the load and the threshold net.
The project's row ``fall_tail`` holds the 100 mV figure at 0.09 LSB at every
corner. The branch adds 21.7 uA from vdda, about 26 uW at 1.2 V. The range
change of the core alone read 1400.2 ns at ff_hot and 1250.4 ns at tt with
the new branch, the same as before. The function bench's change from the
400 mV to the 100 mV range of the whole circuit at ff_hot moved from 1400.3
to 1450.1 ns, one clock edge later, still within 1.5 us. That figure is the
last clock edge whose feedthrough on dump leaves the band (note 1.19), and
the cause of the extra edge was not run apart.

1.26 Time step on clk in the glitch run
---------------------------------------

With the 25 uA vsh branch of note 1.25, the glitch run at tt in the CI run of
commit 54a4972 stopped with "timestep too small" on clk at 275 ns, and the
stretch row ``glitch`` went unmeasured at tt while ss_cold and ff_hot read
1.650 and 0.531 pV s. It is the stop of notes 1.8 and 1.21 again, and its
cause is still not found. The table below gives the glitch run at tt with
the options that were tried, from ``signoff sim`` on the same sources with
two or three runs side by side.

.. list-table::
   :header-rows: 1

   * - options besides gear and KLU
     - area at tt (pV s)
     - CPU minutes at tt
   * - ``reltol=3e-4``, ``cshunt=1e-17`` (as before)
     - stopped at 275 ns
     - 0.8 to the stop
   * - ``reltol=3e-4``, ``cshunt=1e-16``
     - 0.804
     - 2.46
   * - ``reltol=1e-4``, ``cshunt=1e-17``
     - 0.766
     - 3.04
   * - ``reltol=3e-4``, ``cshunt=1e-17``, ``chgtol=1e-16``
     - 0.788
     - 4.53

The glitch deck now runs with ``cshunt=1e-16``, the cheapest that passed.
The CI run of commit 54a4972 with ``cshunt=1e-17`` took 25.0 minutes and
161.2 CPU minutes and ended in SIGNOFF PASS, because the glitch row is a
stretch row, and the CI run of commit 8d93b24 with ``cshunt=1e-16`` took
23.2 minutes and 153.0 CPU minutes and measured the glitch at every corner.
At ss_cold and ff_hot it read 1.497 and 0.540 pV s, against 1.650 and
0.531 pV s with ``cshunt=1e-17``, so the figure moves by up to 10 % with the
tolerances, as it did with a 2 ns maximum step (1.774 pV s at ss_cold). The
other whole-circuit decks keep ``cshunt=1e-17``, with which they pass at
every corner, because note 1.8 saw ``cshunt=1e-16`` stop a function run.

1.27 Fingers of a drawn device are devices of their own
-------------------------------------------------------

The first drawing of the reference mirror gave each group's cascode and
range switch one finger a unit, as one generator device of 32 or 64 fingers.
Magic extracts every finger as a device of its own, so the extracted mirror
held 444 devices against 142 in its schematic, and every bench of the core
would have evaluated 256 more instances at every Newton iteration. The
linearity_mid bench at tt took 4.2 CPU minutes on that extraction against
2.8 on the schematic mirror, with other runs beside it, so the comparison is
rough. The cascodes and switches were redrawn with few wide fingers (4, 4 and
8 fingers of 20.8 um for the cascodes, of 8 um for the switches), with the
same total width and length, and the extraction holds 220 devices: the 128
units, 52 dummies, 32 fingers and 8 buffer devices. The same ngspice deck,
run by hand one after the other on a quiet machine with ``rusage all``, took
192.3 CPU seconds with the schematic mirror and 204.7 with this extraction,
with the same 13,810 transient iterations and 4,118 time points, so the
drawn mirror costs 6 % more a run, almost all of it in device evaluation
(matrix load 177.7 against 188.7 seconds). The 52 dummies are 52 of the 78
devices added.

1.28 CI cost of the third range and the drawn mirror
----------------------------------------------------

The CI run of commit c1136e0 on a clean clone ended in SIGNOFF PASS for the
three configurations, after 34.2 minutes on 8 cores and 220.6 CPU minutes of
all its processes, against the 30 minutes and 200 CPU minutes of section 4.6
of the architecture. The CI run of commit 8d93b24, before the third range,
took 23.2 minutes and 153.0 CPU minutes. The table below gives the runs that
grew, in minutes of ngspice analysis in each CI run, which is CPU time there
because signoff runs one simulation a core.

.. list-table::
   :header-rows: 1

   * - bench
     - budget a run
     - commit 8d93b24
     - commit c1136e0
     - what changed
   * - function
     - 8
     - 6.8, 6.2, 7.1
     - 12.1, 10.8, 12.4
     - three ranges once each, 72 periods against 47
   * - range_change
     - 3
     - 1.6, 1.8, 1.9
     - 5.0, 4.8, 5.2
     - six changes of 16 periods against two of 20
   * - model, two seeds
     - 9
     - 6.1, 6.1
     - 12.2, 12.4
     - sweep and characterisation of three ranges
   * - linearity_mid
     - 3
     - (none)
     - 3.4, 3.8, 3.2
     - new bench of the 200 mV range
   * - mismatch, 30 seeds
     - 2.8
     - 2.3 to 2.9, 76.9 in all
     - 2.5 to 3.2, 88.3 in all
     - drawn mirror
   * - linearity
     - 6
     - 5.3, 6.0, 4.9
     - 6.1, 7.0, 5.8
     - drawn mirror
   * - model_blocks, 31 runs
     - 0.2
     - 0.03 to 0.39, 2.5 in all
     - at most 0.07, 0.7 in all
     - DC points started from nodesets

The drawn mirror adds 78 devices to every core (section 1.27), which is 6 %
of a run, and the runs that it does not explain grew by about 9 % more,
within the scatter of 15 % that section 4.6 of the architecture reports
between CI runs of one commit. Three ways to cut the cost were tried, and
none was kept:

1. The mirror's group devices were first drawn with one finger a unit. Magic
   extracts every finger as a device, so that drawing would have cost about
   a quarter more a run. They were redrawn with 4, 4 and 8 wide fingers
   (section 1.27), which is what CI runs.
2. A 5 ns maximum step in place of 2 ns cut the function run at tt from 11.8
   to 9.6 CPU minutes alone, but moved ``fall_error_low_lsb`` from 0.0435 to
   0.0322 LSB, so the 2 ns step stays.
3. Slower driver-input edges in the static sweep, run by hand on the decks
   of the CI run with ``rusage all``. On the 400 mV sweep at seed 1, 2 ns
   edges in place of 0.5 ns took 9 % fewer Newton iterations at tt (11,928
   against 13,101) with levels within 0.0001 LSB, 3 ns edges left levels
   0.021 LSB off, and 2 ns edges with codes held 40 ns read 0.002 LSB off.
   On the 200 mV sweep at ss_cold, 2 ns edges took 26,606 iterations against
   15,738, and 2 ns edges with 40 ns holds stopped with "timestep too small"
   on en_mid at 1.76 us. The sweep keeps its 0.5 ns edges and 60 ns holds.

A second clean-clone CI run, of commit 5311ce5 with the same circuit and
benches, gave the same figures and took 32.2 minutes and 213.9 CPU minutes.

The levers left are those of the architecture: the decoder is a third of the
devices of a whole-circuit transient, and every driver and every dummy of
the drawn blocks is a device that each core run evaluates at every Newton
iteration. The overrun stays listed in ``signoff/pending``. At 220.6 CPU
minutes CI would take about 110 minutes on a machine with two cores, within
the two hours that the budget protects, but with no margin for the scatter.

1.29 Wide cascode fingers shifted the binary cells
--------------------------------------------------

The steering cells were first drawn with every cascode and switch as one
device of one finger, so the segment cascodes were 20.8 um fingers and the
binary ones 10.4, 5.2 and 2.6 um. With that extraction in every bench, the
run of ``signoff sim`` of the nominal benches at the three corners on the
sources of commit d1157f0 met every row, but DNL and INL of the 400 mV range
rose from 0.0019 and 0.0024 LSB in the CI run of commit 1411565 to 0.0175
and 0.0166 LSB at tt, at codes 240 and 7, and the unit source of segment 31
had 0.248 V of Vds at 1.08 V against 0.275 V before. Single devices at the
cascode's bias (vdda 1.2 V, vbc 0.44 V, 0.78125 uA a unit, tt) showed the
cause. In the kit's model a finger wider than about 12 um needs a larger Vsg
for the same current per width: the source of a 20.8 um finger sat at
0.9285 V, of a 10.4 um finger at 0.9045 V, of 5.2 um at 0.9029 V and of
2.6 um at 0.9005 V. The segments' units therefore saw about 25 mV less Vds
than those of the binary cells, which carried about 0.24 % more current a
unit. The schematic cells had been eight copies of a 2.6 um device, so they
never showed it.

Every cascode is now built from fingers of at most 10.4 um: the segments'
from two, so each extracted segment cascode is two devices and the steering
array 133 devices in place of 102 (about 3 % more devices in a core run).
An instance of w = 20.8 um with two fingers gives exactly the source voltage
of the 10.4 um finger. The mirror's cascodes keep their 20.8 um fingers,
because all three groups share them and the range ratios compare the groups
with each other.

With the two fingers, the CI run of commit a95e80b read DNL and INL of the
400 mV range at 0.0025 and 0.0018 LSB at tt, and the unit source of segment
31 had 0.271 V of Vds at 1.08 V.
