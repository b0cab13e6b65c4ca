Summing nodes left low at slow_cold
===================================

A part whose electrodes are applied before its supply gets no capacitive kick
at power-up. Ca already holds the electrode CM, so the summing nodes start near
0 V and only the common-mode servo can lift them. At slow_cold it could not.
``startup_dc`` (pins held high) on the circuits of commit 480a97c, OTA and bias
extracted, rest schematic, ``signoff sim`` at slow_cold: no tone over the whole
0.4 s, both outputs at the upper rail (output CM 510 mV above VDD/2), so the
start-up time is the whole run. An earlier form of the bench, which started
from ngspice's transient operating point with the supply at 0 V, gave the same
with the pins held high and with the pins rising with the supply (output CM
540 mV above VDD/2 at 0.4 s in both).

Cause: the injector stacks carry picoamps at -20 C. With 0.94 V across one
stack it passes 4.1 pA at slow_cold, against 138 pA at tt and 2.3 nA at
fast_hot (scratch ``.op`` of one stack). Once the outputs rail, the input gates
draw more than that, and the low state holds. The servo has no authority at
slow_cold even in normal operation: ``ctl`` rests at VDD and the summing-node CM
145 to 168 mV under VDD/2 (``signoff sim`` of ``settle`` with three samples at
slow_cold, same circuits).

Attempts, each a scratch copy of ``pseudor`` in the whole preamplifier at
slow_cold, OTA and bias extracted, rest schematic:

1. A catch switched by comparators: the sense pair's branch currents compared
   at a ratio of 32, which gives edges about 0.1 V either side of VDD/2 at
   -20 C, and matched 25 nA sources or sinks into both summing nodes beyond
   them. The part started, but the summing-node CM rested on the lower edge
   (131 mV under VDD/2), because the servo's own resting point at slow_cold
   lies lower. The catch switched on and off there, and the transient stopped
   at 90 ms with "timestep too small". Not adopted.
2. A low clamp alone: a thick-oxide follower from vdd into each summing node,
   its gate from a replica that stands on a long thin-oxide diode. The part
   started, but ``startup_cm`` at slow_cold went from 1.2 ms to 112.5 ms. The
   clamp had lifted the summing nodes to 0.37 V before the 20 ms CM step, the
   step took them to 0.88 V, above the OTA's input window, and the stacks sink
   only picoamps there. Not adopted.
3. Low and high clamps. The high clamp is a thick-oxide diode from each summing
   node into the source of a replica whose gate sits one PMOS diode under vdd.
   ``startup_cm`` at slow_cold took 0.075 ms. The first sizes passed 0.31 pA
   into each summing node at VDD/2 at slow_cold and slow_hot (scratch ``.op``
   of the clamps with the bias block), so both clamps were made four to five
   times weaker. The high clamp's devices were then widened to 0.3 um, the
   kit's least width for ``sg13_hv_nmos``, at 50 um length, and its edge diode
   to 4/4 um, which leaves at most 16 fA at VDD/2 on either side at any corner.

Fix: the window clamps of attempt 3 with the weaker sizes, now in ``pseudor``
(``doc/summing_node.rst``). ``signoff sim`` of ``startup_dc`` on the circuits
that also carry the twin of ``doc/failures/dm_powerup_kick.rst`` (OTA and bias
extracted, rest schematic, the high clamp still at its first width): 13.7 ms
at tt, 30.2 ms at slow_cold, 7.6 ms at slow_hot, 4.4 ms at fast_hot and
25.2 ms at slow_cold_bcs. With the gain pins rising with the supply
(``startup_dc_pins``) it took 13.6, 25, 7.5, 4.4 and 25 ms at the same
corners. With the clamps alone that case had taken 375 ms at slow_cold,
because the DM servo was kicked at power-up and the output DM railed.

The clamps also hold the summing nodes while the electrodes sit at 0 V. In a
scratch transient at slow_cold with the ``startup_cm`` step moved to 1.5 s,
the circuits of commit 480a97c kept both outputs at the upper rail for the
whole 1.5 s, and the tone was still 0.78 dB low 0.3 s after the step. With
the clamps the tone was within 0.4 dB from 50 ms after it.

The rows ``startup_dc`` and ``startup_dc_pins`` judge both starts at
slow_cold in CI, with the high clamp at its present width: 30.1 and 31.7 ms in
the CI run of commit a7f2c9d. Each 0.4 s run takes 15 to 20 minutes there, and
more than 30 minutes at tt and fast_hot.
