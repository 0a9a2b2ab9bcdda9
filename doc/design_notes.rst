Design notes
============

These notes keep each failure met while building the channel, with its cause and fix, and the figures that later work depends on.

Simulation cost
---------------

We timed the whole-channel transients with ``signoff sim`` on this machine, one ngspice thread a run. The figures are user CPU seconds of the whole run, which include about 3 s of model loading, divided by the clock cycles simulated, so they are slight overestimates.

CPU_TABLE

The plan allows 1.5 s a cycle at ss_cold. Each bench's ``minutes`` in ``signoff/empac.toml`` is set from these figures with a margin of about five.

Failures and fixes
------------------

Bias start-up
   The first trim and delay runs found trip points that moved by several millivolts from run to run. The nbias node carries about 10 pF of mirror gates (the DAC sources are long for matching) and is charged by the 2 uA bench current, so it needs about 4 us to settle, and the first clock edges came at 1.5 us. The core benches now wait 5 us after the supply ramp before the first edge, and the channel benches release reset at 10.25 us, 5 us after the supply.

Relational operators in ngspice control scripts
   The drift bench held the wrong trim code at 0 and 70 C. In a ``let`` line ngspice reads ``>`` as output redirection, so ``let f0 = x > level`` wrote a file and left ``f0`` at the level. The benches use ``gt`` and ``lt``.

One parameter per alterparam
   ``alterparam b0=1 b1=1 ...`` sets only the first parameter and ignores the rest without a message, so the trim bench first ran every code at one setting. Each parameter now has its own ``alterparam`` line.

Differential vectors in meas
   ``meas tran ... find v(spike,spike_b)`` fails with "no such vector". The benches measure both outputs and compare them.

Vectors lost with their plot
   The trim bench lost its operating-point figures because ``meas`` results live in the transient plot, which the bisection destroys after each step. Vectors that must survive are made with ``let`` before the first transient, and are updated in place.

Delay pattern leaking into the bisection
   The first delay deck applied its 20 mV and 1 mV pattern during the trip-point bisection too, so the bisection searched a moving input. The pattern is now scaled by a parameter that is zero during the bisection.

d_cosim build
   ``ngspice vlnggen --top-module ...`` failed because ngspice took the option as its own; the Makefile calls ``ngspice -- vlnggen``. vlnggen exits with status 0 when Verilator or the compiler fails, so the Makefile checks that the library exists. Verilator's two-state model saw no edge on a reset that is already low at time zero, and held cal and trim at 0 until the first falling clock edge; the library is built with ``--x-initial-edge``.
