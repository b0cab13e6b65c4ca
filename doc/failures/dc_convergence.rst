Operating points of the whole preamplifier
==========================================

ngspice finds no DC operating point for the complete preamplifier: gmin
stepping, source stepping and the default transient fallback all ran, and the
fallback stopped after a few microseconds with the servo and the output CMFB
still far from their settled state. AC benches then linearised a circuit with
the second stage starved, and ``gain`` read 34 dB at the 60 dB setting (run
not recorded).

Cause: the summing nodes are held by picoamp currents through stacks of
femtoamp elements, which gives Newton's method nothing to grip. A deck with the
stacks replaced by resistors converges directly.

Fix: every bench starts with ``optran 0 0 0 10u 20m 0``, so its operating point
is the state 20 ms after the sources are applied, reached by a transient with
steps of at most 10 us. Each bench prints the operating point it relies on.

The first build (commit 729bd9b) already stepped at 10 us. Commit c753d7f cut
the step to 2 us, and the operating point then took most of a ``cmrr`` sample's
three core-minutes (run not recorded). At 20 us, five of the 120 ``cmrr``
samples stopped with "timestep too small" and the common-mode servo's loop at
tt showed no crossover at 60 dB (a whole ``signoff run`` at 20 us, OTA and bias
extracted, commit not recorded). At 10 us those five samples ran, within 0.4 dB
of the same samples at 5 us and within 1.1 dB of two of them at 2 us, and the
servo_cm crossover at tt was 0.73 Hz against 0.74 Hz at 5 us (scratch runs of
the same decks, with the extracted OTA and bias and the rest on its schematic).
