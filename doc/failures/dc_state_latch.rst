Latch from the DC state at slow_cold
====================================

A part whose electrodes, bench current and gain pins are applied long before
its supply starts from its own DC state, not from 0 V: in that state the
summing nodes sit near 0.5 V and the outputs near 0.4 V, fed from the
electrodes through the unpowered switches. Started there, with the 1 ms supply
ramp, a part at slow_cold amplified for some 30 ms and then latched with both
outputs at VDD for the rest of the run.

``startup_dc`` started from ngspice's operating point at t = 0 (supply at 0 V,
no ``uic``), circuits of commit 5ae05ef, OTA and bias extracted, rest
schematic, ``signoff sim`` at slow_cold with ngspice's default ``gmin``: the
summing-node CM starts at 506 mV, the start-up time is the whole 0.4 s, the
60 dB tone ends 75.8 dB low and the output CM 540 mV above VDD/2. The earlier
form of the bench, started with ``uic`` from 0 V, had passed the same circuits
(30.1 ms), so it judged a start the part does not reach by itself.

Cause, from scratch transients of the whole preamplifier at slow_cold (same
tree, started from ngspice's fallback operating point with the supply already
on, which latched as well) with the output CM loop's nodes saved, and of
``cmfb`` alone with the schematic bias block and its outputs driven by sources:

* The CMFB error amplifier's two inputs, ``sense`` and ``reference``, are fed
  only through the current-limited stacks of ``cmfb``. In the run they fell
  together from 0.50 V to 0.01 V within 0.2 s, the amplifier's tail node went
  to 0 V, ``vcmfb`` dropped and both outputs rose to VDD. With the outputs at
  VDD the summing-node CM then sank (0.39 V at 0.2 s) to where the low window
  clamp met the input gates' draw, and ``ctl`` at VDD could not lift it
  through stacks that carried picoamps at -20 C.
* The fall is a property of the simulation, not of the circuit. ``cmfb`` alone
  shows it with ngspice's default ``gmin`` of 1e-12 S (``reference`` from
  0.532 V to 0.096 V in 40 ms) and not with ``gmin`` at 1e-15 or 1e-18
  (0.5325 V to 0.5353 V). It also stops when the four 25 fF rail capacitors of
  ``cmfb`` are left out, and not when they, or the 0.1 pF capacitors, are plain
  capacitors instead of ``cap_cmim``. One stack with its capacitors, a
  ``cap_cmim`` and single devices on their own show no ``gmin`` effect. The
  mechanism inside ngspice was not traced.
* The whole preamplifier, started the same way, held ``reference`` at 0.533 V
  and the output CM within 3 mV of VDD/2 over 40 ms with ``gmin`` at 1e-15 and
  at 1e-18 (scratch runs).

Attempts, each ``signoff sim`` of the bench at slow_cold, OTA and bias
extracted, rest schematic:

1. Injector stacks of the common-mode servo that carry the gate current at
   slow_cold (two 2u/128u elements in place of four 2u/64u,
   ``doc/failures/clamp_dm_current.rst``), default ``gmin``: still latched
   (400 ms, tone 74.6 dB low). In the scratch transient the summing-node CM
   now held at 0.49 V with the outputs at VDD, but the CMFB inputs fell as
   before.
2. ``gmin`` at 1e-18 in the bench, circuits of 5ae05ef: 2.75 ms with the gain
   pins held high and 2.8 ms with the bench current and gain pins rising with
   the supply, tone 0.14 and 0.23 dB low at 0.4 s, each run about 26 minutes.
   The same with the stacks of attempt 1 ran for 60 minutes without finishing
   its 0.4 s; 40 ms took more than twice as long as with the present stacks.

Fix: ``startup_dc`` and ``startup_dc_pins`` start from the DC state and set
``gmin`` to 1e-18; the circuits are unchanged. In the ``.ci/run`` of commit
bfc3a24 they gave 2.75 and 2.8 ms at slow_cold. ``startup_dc_pins`` run by
``signoff sim`` at the other corners on the same circuits gave 1.25 ms at tt,
7.55 ms at slow_hot, 4.1 ms at fast_hot and 2.5 ms at slow_cold_bcs. The other benches still run at
the default ``gmin``, listed as ``bench_gmin`` in ``signoff/pending``.
