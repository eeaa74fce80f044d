=====================
puflin design failures
=====================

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
corrupt the measurement. The linearity bench now holds each code for 50 ns
of a transient with clk low (``tools/sweep.py``), which is a settled static
point of the circuit, and samples out 1 ns before the next code.

1.2 Transient tolerance
-----------------------

``reltol=1e-4`` with gear integration took six times as many time points as
the default ``reltol`` on the core, with the same settled levels. The benches
of the core alone (the linearity bench) keep the default ``reltol``, gear
integration and ``trtol=20``. On the whole circuit, ``trtol=20`` ended the
function and glitch runs with "timestep too small" on the clk node when all
eight code inputs changed at once, and the default ``reltol`` did the same in
the step run at ff_hot. The whole-circuit benches therefore run gear
integration with ``reltol=1e-4``, as the kit's own notes advise.

1.3 First switch driver
-----------------------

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
The step still settles in 71 ns at ss_cold in the CI run of section 2.1 of
the README.

NMOS followers from vsh, gated through a slow inverter pair, brought the
rise at ss_cold to 3.7 ns with the crossing at 0.19 of vsh (26 transistors).
With them the function run of CI stopped with "timestep too small" on the
clk node at tt and at ff_hot, so that version was taken back out until the
cause is found.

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
(``spice/range_latch.spice``) now passes the range bit, so the mirror moves on
the update edge together with the switches.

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
