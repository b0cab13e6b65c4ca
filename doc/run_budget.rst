Run budget
==========

A whole ``signoff run signoff/pitgain.toml`` runs 285 ngspice jobs and
commands, one thread each, on this machine's 8 cores. The table below is
printed by ``tools/run_budget.py build/signoff/pitgain/spec`` after the
``.ci/run`` of a clean clone of commit 6421e58 with an empty HOME (OTA and bias
extracted, the rest schematic), in which the spec group took 5313 s and the
whole ``.ci/run`` 5567 s, 93 minutes. Nothing else ran beside it. A run's time
is taken from its deck being written to its last file, so it includes
signoff's own reading of the run. The slow_cold column is the longest single
run at that corner, which is the run to time first before a change to a
mismatch bench.

===============  ====  ============  ===============  =========================
bench            runs  core-minutes  longest run (s)  longest slow_cold run (s)
===============  ====  ============  ===============  =========================
settle           10    93.3          646              none
cmrr             120   91.3          59               54
leak             5     76.7          1543             1446
startup_long     1     72.3          4340             none
startup_cm       45    37.9          64               59
startup          45    34.2          59               50
startup_dc       1     28.6          1716             1716
startup_dc_pins  1     27.8          1665             1665
overload         5     22.5          538              538
headroom         5     18.8          306              188
fast_step        5     15.7          207              195
model            5     12.2          155              143
loop             5     6.5           83               82
gain             5     4.8           60               59
function         5     4.3           57               57
fvf              5     3.3           42               40
servo_dm         5     3.2           44               44
servo_cm         5     3.1           41               38
noise            5     1.8           25               25
supply           1     0.3           18               none
openloop         1     0.2           13               none
all              285   558.9
===============  ====  ============  ===============  =========================

The same circuits and benches ran in the ``.ci/run`` of commit 4155a6a on the
same machine, with one more simulation beside it on a ninth job, and gave the
same figures in ``spec/values.csv`` in 484 core-minutes: every bench took 10
to 30 % longer in the later run, so the machine's speed varies by that much
from one run to the next.

The ``model`` bench runs eleven ngspice decks at each corner (the block runs,
then the gain and noise decks on the transistors and on the model), at most
2.6 minutes a corner. The three fault entries (the feedback capacitor and
the servo tail, the latter judged on ``highpass`` and on ``model_fhp60``) took
154 s more.

Three benches set the run's length:

* ``startup_long`` at slow_cold_bcs (1 s of start-up at femtoamp charge
  tolerance) is the longest single run, 72 minutes, a floor under the run's
  length however many cores it gets. ``startup_dc`` and ``startup_dc_pins``
  at slow_cold take 28 minutes each.
* ``settle`` (10 mismatch samples at tt, 3.1 s of transient each) costs more
  than the 120 ``cmrr`` samples. At the other three corners of the limits
  file it would add about 280 core-minutes, which is why it runs at tt only
  (listed in ``signoff/pending``).
* ``leak`` at slow_cold and slow_cold_bcs runs 24 and 26 minutes.

Order of the runs
-----------------

signoff hands the runs to its eight workers bench by bench, in the order in
which the rows first name the benches, the rows of the locked limits file
first (read off the start times of the run folders of the CI run of 4155a6a).
In that run ``startup_long`` was the nineteenth bench named and started only
at minute 46, so it ended the spec group at minute 105 with the other seven
cores idle for the last 35 minutes. The own rows of ``signoff/pitgain.toml``
now name the benches of the longest single runs first: ``startup_long``,
``startup_dc``, ``startup_dc_pins``, ``leak``, ``settle``, ``overload`` and
``fast_step``. The locked rows still come before them, with about 150 to 180
core-minutes of runs (``cmrr``, ``startup``, ``headroom``, ``model`` and the
short benches). In the CI run of 6421e58, the first in that order,
``startup_long`` started at minute 16.2 of the spec group and ended it at
minute 88.5.

``tools/run_budget.py build/signoff/pitgain/spec --replay
signoff/pitgain.toml`` hands the run times of a run out again to eight
workers in a configuration's order, each bench's runs in the order of their
folder names. On the run times of the CI run of 4155a6a it gives 101.3
minutes for the order of that commit (105 in fact) and 77.5 minutes for the
present order; on those of the run of 6421e58 it gives 92.9 minutes (88.5 in
fact). The floor is 559 core-minutes on eight cores, 70 minutes; on a machine
of two cores the spec group would take about four and a half hours.

A 0.1 s piece of ``startup_long`` at slow_cold_bcs (a scratch copy of the
deck and netlists of the CI run of 4155a6a, OTA and bias extracted, the rest
schematic, with ``rusage all``) took 603 s for 6020 time points and 277,684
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
