DM servo kicked at power-up
===========================

At slow transistors with fast passives, -20 C and 1.08 V (corner
``slow_cold_bcs``), a matched part's output DM ran to about -0.8 V within
0.3 s of power-up and the 60 dB tone clipped for most of the first second.
``startup_long`` (a 1 s start-up with the tone on, femtoamp charge tolerance)
on the circuits of commit 480a97c, OTA and bias extracted, rest schematic, in a
scratch copy of the deck: start-up time 750 ms, worst tone window -3.71 dB,
worst output DM offset -816 mV. At slow_cold the same drift was smaller, but
with the gain pins rising with the supply it railed the output there too
(``startup_dc_pins``, with the window clamps of
``doc/failures/cm_startup_cold.rst``: tone 10.8 dB low at 0.4 s).

Cause, from a 30 ms scratch transient of the same tree at ``slow_cold_bcs``
with the servo's inner nodes saved:

* The integral pair's tail node ``it`` rises from 0.59 V to 0.93 V in the first
  30 ms, since its picoamp tail charges it slowly while the pair is still off.
* Through the gate of ``XDIA`` it couples about 5 mV into ``ka``, a node of
  about 1 pF with no DC path below tens of teraohms at -20 C. The other gate sat
  on ``yr``, a diode node, which took no kick.
* The pair then injects some 10 fA of DM, and the integrator that should
  undo it is not yet working: its mirror node ``y1`` sits near 0.02 V for
  the first 0.6 s, because its sub-picoamp tail charges 200 fF of gates. ``ctd``
  drifts by only 15 mV in that time.

The claim that C_i holds ``ctd`` at the pair's balance point at power-up was
true, but the pair's other input was not where it was assumed to be.

Attempts, each a scratch copy of ``pseudor`` in the whole preamplifier, OTA
and bias extracted:

1. The large-signal pairs removed, since at cold their narrow devices carry
   about 0.8 pA, far above their W/L share. The run was stopped unfinished,
   once the tail-node kick was found to be the cause.
2. A twin of ``ka`` on the reference gate (``kb``): the same two capacitors to
   ``yr``, two diode elements to ``yr`` and the same two wells on the node, so
   the tail's kick is common to both gates. With the pins rising with the
   supply at slow_cold, the start-up took 25 ms and the tone at 0.4 s was
   0.13 dB low, where it had been 10.8 dB low. The output DM still started at
   about -0.2 V and decayed over 0.4 s. ``signoff sim`` of ``startup_long``
   at ``slow_cold_bcs``, steps of at most 20 us: start-up 2.4 ms, worst tone
   window -0.20 dB, worst output DM offset +79 mV.

Fix: the twin of attempt 2, now in ``pseudor``. The rows ``startup_cross``
and ``startup_cross_tone`` judge the 1 s start-up at ``slow_cold_bcs`` in CI.
The bench steps at up to 100 us, since at 20 us the run took 72 minutes. In
the CI run of commit a7f2c9d it gave a start-up of 2.45 ms and a worst tone
window of -0.26 dB, in a run of 55 minutes. The same deck, run by
``signoff sim`` at the other corners on the same circuits (start-up, worst
tone window, worst output DM offset): 0.95 ms, -0.24 dB, -136 mV at tt at
100 us steps; at 20 us steps 2.7 ms, -0.22 dB, +236 mV at slow_cold, 1.95 ms,
-0.20 dB, -48 mV at slow_hot and 1.5 ms, -0.25 dB, -163 mV at fast_hot.
At 1.08 V a 0.8 Vpp tone clips on the low output once the offset passes about
0.58 V, so each of these keeps the tone inside its headroom from 100 ms on.

The integrator's mirror node still takes most of a second to charge at -20 C,
so a part that does start with a DM error, such as a mismatched one, keeps it
for that long. That belongs to the open rows on mismatched parts in
``signoff/pending``.
