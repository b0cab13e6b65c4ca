Run budget
==========

A whole ``signoff run signoff/pitgain.toml`` runs 285 ngspice jobs and
commands, one thread each, on this machine's 8 cores. The table below is
printed by ``tools/run_budget.py build/signoff/pitgain/spec`` after the
``.ci/run`` of a clean clone of commit 4155a6a (OTA and bias extracted, the
rest schematic), in which the spec group took 6320 s and the whole ``.ci/run``
109 minutes. One ``signoff sim`` of ``benches/startup_long.sp`` at tt ran on a
ninth core beside it for its first 84 minutes, so the figures may be a little
high. A run's time is taken from its deck being written to its last file, so
it includes signoff's own reading of the run. The slow_cold column is the
longest single run at that corner, which is the run to time first before a
change to a mismatch bench.

===============  ====  ============  ===============  =========================
bench            runs  core-minutes  longest run (s)  longest slow_cold run (s)
===============  ====  ============  ===============  =========================
settle           10    83.5          548              none
cmrr             120   77.5          49               49
leak             5     63.4          1235             1198
startup_long     1     59.5          3571             none
startup_cm       45    35.2          55               55
startup          45    32.2          51               49
startup_dc       1     21.7          1301             1301
startup_dc_pins  1     21.3          1275             1275
overload         5     20.3          500              458
headroom         5     17.8          277              168
fast_step        5     14.9          182              182
model            5     11.9          151              137
loop             5     4.9           62               62
servo_cm         5     3.9           49               43
servo_dm         5     3.7           46               46
fvf              5     3.5           48               48
function         5     3.4           46               38
gain             5     3.4           42               39
noise            5     1.4           18               16
openloop         1     0.2           10               none
supply           1     0.2           10               none
all              285   483.8
===============  ====  ============  ===============  =========================

The ``model`` bench runs eleven ngspice decks at each corner (the block runs,
then the gain and noise decks on the transistors and on the model), about
2.4 minutes in all. The three fault entries (the feedback capacitor and
the servo tail, the latter judged on ``highpass`` and on ``model_fhp60``) took
145 s more.

Three benches set the run's length:

* ``startup_long`` at slow_cold_bcs (1 s of start-up at femtoamp charge
  tolerance) is the longest single run, 60 minutes, a floor under the run's
  length however many cores it gets. ``startup_dc`` and ``startup_dc_pins``
  at slow_cold take 21 to 22 minutes each.
* ``settle`` (10 mismatch samples at tt, 3.1 s of transient each) costs more
  than the 120 ``cmrr`` samples. At the other three corners of the limits
  file it would add about 250 core-minutes, which is why it runs at tt only
  (listed in ``signoff/pending``).
* ``leak`` at slow_cold and slow_cold_bcs runs 20 minutes each.

Order of the runs
-----------------

signoff hands the runs to its eight workers bench by bench, in the order in
which the rows first name the benches, the rows of the locked limits file
first (read off the start times of the run folders of the same run). In that
run ``startup_long`` was the nineteenth bench named and started only at
minute 46, so it ended the spec group at minute 105 with the other seven
cores idle for the last 35 minutes. The own rows of ``signoff/pitgain.toml``
now name the benches of the longest single runs first: ``startup_long``,
``startup_dc``, ``startup_dc_pins``, ``leak``, ``settle``, ``overload`` and
``fast_step``. The locked rows still come before them, with about 150
core-minutes of runs (``cmrr``, ``startup``, ``headroom``, ``model`` and the
short benches).

``tools/run_budget.py build/signoff/pitgain/spec --replay
signoff/pitgain.toml`` hands the run times of a run out again to eight
workers in a configuration's order. On the run times of the CI run of 4155a6a
it gives 101.3 minutes for the order of that commit (the spec group took
105 minutes in fact) and 77.5 minutes for the present order, with
``startup_long`` starting at minute 17.9. That is a replay of recorded run
times, not a run of the present configuration. The floor is 484 core-minutes
on eight cores, 61 minutes; on a machine of two cores the spec group would
take about four hours.

A 0.1 s piece of ``startup_long`` at slow_cold_bcs (a scratch copy of the
deck of that run, ``rusage all``) took 603 s for 6020 time points and 277,684
Newton iterations, 46 a point. At ``abstol=1e-13`` the same piece took 23 s,
8 iterations a point, but its output DM at 100 ms differed by 28 mV, so the
bench keeps the tolerance of the fault that it guards. ``chgtol=1e-15``
changed the time by 2 %, ``itl4=50`` not at all, and with ngspice's KLU solver
the piece had not finished after 12 minutes.

Recorded make targets run outside CI. ``make dm-current`` costs about
35 s per sample at slow_cold (39 s the longest), 23 core-minutes for its 40
samples (``signoff sim`` runs on the circuits of commit f6603d0), and
``make servo-loop CORNER=all`` takes about two seconds.

The operating points step at 10 us. At 2 us a ``cmrr`` sample cost about three
core-minutes (run not recorded) and the landing CI run of commit 4149177 took
58 minutes (``doc/failures/dc_convergence.rst``).
