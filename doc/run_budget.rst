Run budget
==========

A whole ``signoff run signoff/pitgain.toml`` runs 268 ngspice jobs and
commands, one thread each, on this machine's 8 cores. The table below is
printed by ``tools/run_budget.py build/signoff/pitgain/spec`` after the
``.ci/run`` of a clean clone of commit 8cbf594 (OTA and bias extracted, the
rest schematic), in which the spec group took 1800 s and the whole ``.ci/run``
32 minutes. A run's time is taken from its deck being written to its last
file, so it includes signoff's own reading of the run. The slow_cold column is
the longest single run at that corner, which is the run to time first before
a change to a mismatch bench.

==========  ====  ============  ===============  =========================
bench       runs  core-minutes  longest run (s)  longest slow_cold run (s)
==========  ====  ============  ===============  =========================
settle      10    55.3          347              none
cmrr        120   53.3          30               29
leak        4     28.6          810              810
startup_cm  44    23.8          37               34
startup     44    21.0          33               33
headroom    4     10.5          195              121
overload    4     7.9           318              318
fast_step   4     7.8           118              118
model       4     6.3           97               94
loop        4     2.7           41               40
function    4     1.9           31               29
servo_cm    4     1.9           31               28
servo_dm    4     1.7           27               27
fvf         4     1.7           26               26
gain        4     1.7           26               26
noise       4     0.9           13               13
openloop    1     0.1           9                none
supply      1     0.1           9                none
all         268   227.2
==========  ====  ============  ===============  =========================

The ``model`` bench runs eleven ngspice decks at each corner (the block runs,
then the gain and noise decks on the transistors and on the model), about
1.6 minutes in all. The three fault entries (the feedback capacitor and
the servo tail, the latter judged on ``highpass`` and on ``model_fhp60``) took
99 s more.

Two benches set the run's length:

* ``settle`` (10 mismatch samples at tt, 3.1 s of transient each) costs as
  much as the 120 ``cmrr`` samples. At the other three corners it would add
  about 160 core-minutes, which is why it runs at tt only (listed in
  ``signoff/pending``).
* ``leak`` at slow_cold is the longest single run (13.5 minutes), a floor
  under the run's length however many cores it gets.

The operating points step at 10 us. At 2 us a ``cmrr`` sample cost about three
core-minutes (run not recorded) and the landing CI run of commit 4149177 took
58 minutes (``doc/failures/dc_convergence.rst``).
