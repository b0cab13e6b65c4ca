Run budget
==========

A whole ``signoff run signoff/pitgain.toml`` runs 264 ngspice jobs, one thread
each, on this machine's 8 cores. The table below is printed by
``tools/run_budget.py build/signoff/pitgain/spec`` after a local run of the
tree of commit 5b3cd77 (OTA and bias extracted, the rest schematic), in which the spec group
took 1645 s and the whole command 28 minutes. A run's time is taken from its
deck being written to its last file, so it includes signoff's own reading of
the run. The slow_cold column is the longest single run at that corner, which
is the run to time first before a change to a mismatch bench.

==========  ====  ============  ===============  =========================
bench       runs  core-minutes  longest run (s)  longest slow_cold run (s)
==========  ====  ============  ===============  =========================
settle      10    52.1          326              none
cmrr        120   50.8          27               27
leak        4     28.1          790              790
startup_cm  44    23.1          35               33
startup     44    20.3          32               28
overload    4     7.9           313              313
fast_step   4     7.4           112              110
headroom    4     5.5           101              66
loop        4     2.5           40               38
function    4     1.8           27               27
servo_cm    4     1.7           26               26
fvf         4     1.7           25               25
servo_dm    4     1.7           25               25
gain        4     1.6           25               25
noise       4     0.8           12               12
supply      1     0.1           8                none
openloop    1     0.1           7                none
all         264   207.2
==========  ====  ============  ===============  =========================

Two benches set the run's length:

* ``settle`` (10 mismatch samples at tt, 3.1 s of transient each) costs as
  much as the 120 ``cmrr`` samples. At the other three corners it would add
  about 160 core-minutes, which is why it runs at tt only (listed in
  ``signoff/pending``).
* ``leak`` at slow_cold is the longest single run (13 minutes), a floor under
  the run's length however many cores it gets.

After this run the headroom bench moved to 5 us steps (see its deck), and its
four runs then took 9.7 core-minutes instead of 5.5.

The operating points step at 10 us. At 2 us a ``cmrr`` sample cost about three
core-minutes and the landing CI run of commit 4149177 took 58 minutes
(``doc/failures/dc_convergence.rst``).
