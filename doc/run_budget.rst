Run budget
==========

A whole ``signoff run signoff/pitgain.toml`` runs 268 ngspice jobs and
commands, one thread each, on this machine's 8 cores. The table below is
printed by ``tools/run_budget.py build/signoff/pitgain/spec`` after the
``.ci/run`` of a clean clone of commit f200b15 (OTA and bias extracted, the
rest schematic), in which the spec group took 1824 s and the whole ``.ci/run``
33 minutes. A run's time is taken from its deck being written to its last
file, so it includes signoff's own reading of the run. The slow_cold column is
the longest single run at that corner, which is the run to time first before
a change to a mismatch bench.

==========  ====  ============  ===============  =========================
bench       runs  core-minutes  longest run (s)  longest slow_cold run (s)
==========  ====  ============  ===============  =========================
cmrr        120   54.4          36               30
settle      10    53.1          345              none
leak        4     29.9          844              844
startup_cm  44    24.4          40               33
startup     44    22.0          39               29
headroom    4     10.9          201              124
fast_step   4     8.6           132              128
overload    4     8.4           334              334
model       4     6.2           95               95
loop        4     2.6           42               39
function    4     2.1           35               35
servo_cm    4     1.8           28               27
servo_dm    4     1.8           28               27
fvf         4     1.8           27               27
gain        4     1.7           26               26
noise       4     0.8           13               13
supply      1     0.2           9                none
openloop    1     0.1           7                none
all         268   230.7
==========  ====  ============  ===============  =========================

The ``model`` bench runs eleven ngspice decks at each corner (the block runs,
then the gain and noise decks on the transistors and on the model), about
1.6 minutes in all. The three fault entries (the feedback capacitor and
the servo tail, the latter judged on ``highpass`` and on ``model_fhp60``) took
100 s more.

Two benches set the run's length:

* ``settle`` (10 mismatch samples at tt, 3.1 s of transient each) costs as
  much as the 120 ``cmrr`` samples. At the other three corners it would add
  about 160 core-minutes, which is why it runs at tt only (listed in
  ``signoff/pending``).
* ``leak`` at slow_cold is the longest single run (14 minutes), a floor
  under the run's length however many cores it gets.

Recorded make targets run outside CI. ``make dm-current`` costs about
35 s per sample at slow_cold (39 s the longest), 23 core-minutes for its 40
samples (``signoff sim`` runs on the circuits of commit f6603d0), and
``make servo-loop CORNER=all`` takes about two seconds.

The operating points step at 10 us. At 2 us a ``cmrr`` sample cost about three
core-minutes (run not recorded) and the landing CI run of commit 4149177 took
58 minutes (``doc/failures/dc_convergence.rst``).
