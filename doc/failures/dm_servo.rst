Differential DC servo
=====================

The first build had no DC path for the summing-node DM: a mismatched part
railed within a second. The servo in ``pseudor`` took eight schematic versions
to reach the design now in place, and two more were tried in a scratch copy.
Attempts 1 to 8 were judged at tt on the whole preamplifier with a transient of
3 s from the 20 ms operating point, matched, with a 0.3 pA bench current from
``sump`` and with fixed-seed mismatch; attempts 9 and 10 with shorter runs, as
given. The runs are scratch decks outside the project; the figures below are
from them. Attempts 9 and 10 and the 10 s runs below took the extracted OTA and
bias from a ``signoff run`` and the rest of the preamplifier on its schematic.
Which netlists of the OTA and bias attempts 1 to 8 used was not recorded.

1. A Miller integrator on the output DM, a 1 pF cap_cmim C_p from its output
   to ``sump`` and a dummy from ``sumn`` to vss, and a replica-biased injector
   pair. With 0.3 pA drawn from ``sump`` the output stayed at the rail for
   4 s. Cause: the integrator slewed at 0.035 V/s, and the dummy C_p held
   0.6 pC more than the live one at power-up, so even a matched part railed.
   Fix: no C_p at all. The proportional path became a second injector pair
   fed from a deep tap of an output attenuator.
2. Proportional and integral signals summed in one injector pair. A
   mismatched sample ran with its integrator turning the wrong way. Cause: an
   offset of the picoamp integrator larger than its 16 mV input range, and
   the shared pair lost its proportional gain whenever the integral signal
   used its range. Fix: separate proportional and integral pairs, a replica
   ``yr`` of the integrator's power-up level as the integral reference, large
   devices at the integrator input, and a shallower tap for it.
3. A large-signal path of two pairs with a 1:1000 W/L ratio, to drive the
   integrator quickly once the output DM passed 0.9 V. Mismatched samples then
   wandered by 0.2 V on a 0.3 s time scale. Cause: the exponential knee is
   35 mV per e-fold at the tap, so the path conducted tens of femtoamps inside
   the signal window. Fix: the path was removed, and came back weaker in
   attempt 7.
4. The same wander in other runs changed with ngspice's charge tolerance.
   Cause: with the 10 fC default, a femtocoulomb error on a summing node is
   50 mV of output DM. Fix: every transient that judges the servo sets
   ``chgtol=1e-16``; 1e-18 stopped runs with "timestep too small" where a tone
   or a step starts, and a tighter ``abstol`` cost three to ten times
   the run time.
5. The loop probe read a crossover of 1 mHz and the gain bench 0.18 Hz.
   Cause: the picoamp reference node ``pp`` carries about 1 pF of tail gates
   and was pulled down by 1.5 pA, so it had not settled in the 20 ms operating
   point and every tail ran 400 times low. Fix: 190 pA in a wide diode at
   ``pp``. The loop then crossed at 6 Hz because the attenuator taps, made of
   elements of different widths, did not scale with width. Fix: identical
   elements, series and parallel, and longer tails. At tt the loop then
   crossed at 0.59 Hz at 60 dB and 0.30 Hz at 40 dB, with 91 and 61 degrees
   (``signoff sim ... servo_dm --corner tt``, schematic).
6. At slow_cold the attenuator's diode elements reach 10 TOhm, and the pair
   gates held the taps 0.4 V high after power-up, so the loop read a 5 mHz
   crossover. Replica-biased elements with a fixed gate fixed that but clipped
   the taps at about 17 mV, and the loop then cycled between the limits by
   0.3 V. Fix: diode elements again, with capacitors ten times larger than the
   pair gates. Crossover and margin are then 0.58 to 1.55 Hz and 52 to 88
   degrees over the four corners at 60 dB (schematic).
7. With 0.3 pA drawn from ``sump`` the output stayed railed for more than a
   second, because the saturated integrator slewed at 25 mV/s. Fix: the
   large-signal path of attempt 3 returned with a 1:3000 ratio and 40 pA, which
   took the part off the rail in 1 s. After that the loop rings for seconds, so
   a mismatched part that starts from a rail is not within 20 mV at 3 s.
8. The CI run of the commit before this note (cd877f2) stopped the matched
   start-up run at slow_cold with "timestep too small" 0.3 ms into the supply
   ramp, and signoff still read its figures (149.975 ms). Cause: the matched
   sources that returned the pairs' common-mode sink to the summing nodes,
   found by removing parts one at a time (start-up then 2.7 ms, as before the
   servo). Fix: the sources were removed, and every transient bench now stops
   with an error when its run ends early.

9. A sharper large-signal path replaced the 1:3000 pairs in a scratch copy of
   ``pseudor``: two window comparators on the gip/gin taps (a pair with a 1:14
   W/L step and a mirror load, 40 pA tails from ``pp``), each driving a
   current-limited sink of 6 to 8 pA on one summing node and a nanoamp boost
   of the integrator's tail. With the output DM ramped at 10 V/s the
   comparators switched at 0.54, 0.57, 0.61 and 0.63 V at tt, slow_cold,
   slow_hot and fast_hot, and released 0.07 to 0.26 V lower. On the whole
   preamplifier at tt (1 s from the 20 ms state) the matched part went from
   -276 mV to +177 mV, and three of four mismatched parts sat near a threshold
   (+428, +318 and -504 mV at 1 s). Cause: inside the window the integrator
   is still slew-limited. Its pair saturates beyond about 0.27 V of output DM,
   and below a picoamp into 40 pF it moves ctd by about 25 mV/s, so the loop
   cannot leave the threshold faster than the boost lets it, and the boost
   only acts outside the window. Fix: not adopted. The next attempt is an
   integrator whose slew current is not its small-signal tail (a degenerated
   input stage), so that the loop is linear across the whole window.

10. In the same scratch copy, two more comparators with a 1:7 W/L step
    switched the integrator boost alone, so that it would act before the sinks.
    On two mismatched parts at tt one went from +419 mV at 50 ms to -245 mV at
    0.2 s, and both transients stopped with "timestep too small" (at 0.27 s and
    0.085 s) where the boost switched. Cause: a switched boost of a slow loop
    overruns by the boost rate times the comparator's release delay, and its
    edges stiffen the transient. Fix: not adopted. A boost must grow smoothly
    with the error.

The attempts bound what a 3 s settling run can show. The proportional path's
conductance is 2 pi f_c Cf, about 0.09 pA per volt of output DM at 0.6 Hz, so
any DM current above about 35 fA leaves the window until the integral path has
taken it over. With the zero at most a third of the crossover, a linear settle
from the window edge (0.4 V) to 20 mV takes at least ln(20)/(2 pi f_c/3), 2.4 s
at f_c = 0.6 Hz, which leaves well under a second for the large-signal phase.

Continued to 10 s without the tone (two mismatched parts at tt, operating
point at 20 us steps, tran steps up to 36 ms), the output DM kept wandering by a
few hundred millivolts on a time scale of seconds: -1085 mV at 50 ms, +414 mV at
3.5 s and +79 mV at 10 s for one part, and -884, +249 and +104 mV for the other.
With the large-signal pairs removed from the same two parts the wander stayed
(+791 mV at 5 s, -266 and -10 mV at 10 s), so it is not the large-signal path.
Whether it is the loop itself or ngspice's charge control at the picoamp nodes
was not settled: the same run with reltol 1e-5 reached 0.6 s in 17 minutes and
was stopped.

What stays open is listed in ``signoff/pending`` with its figures.

Attempts 11 to 13 built the plan's rewritten summing-node DC in transistors, in
a scratch copy of ``pseudor`` and of the benches, with a ``fsettle`` port on
``pseudor`` and ``pitgain``. They were judged on the whole preamplifier at tt,
matched, through ``signoff sim`` in a scratch copy of the tree (OTA and bias
extracted, the rest on its schematic) and with transient decks made from those
runs. The scratch netlist is not in the project, and ``pseudor`` is unchanged.
The first cut had these parts:

* Every tail comes from one 50 nA ``vbn`` unit through divide-by-ten count
  mirrors of identical units (5 nA, 0.5 nA, 50 pA and 5 pA per unit), with
  series stacks of identical units for 1 pA and 2.5 pA. One-device runs of
  these units are in ``doc/picoamp_units.rst``.
* The low-pass is one follower per side with 1 pA tails and 24 pF between
  ``lpp`` and ``lpn``. Its gain is 1 at 60 dB and 11 at 40 dB, the ratio of its
  input and feedback tails, because C_p is no larger than the 40 dB feedback
  capacitance. C_p is 0.2 pF on each summing node.
* The integrator is fully differential, with a 256 um^2 thick-oxide pair on 1/6
  taps of two dividers of identical diode elements, a 2.5 pA tail and 20 pF
  between its two state nodes. Their common mode is held at 3/4 of the supply.
  Followers and a six-element divider feed a 1 pA injector pair, whose linear
  range then spans the state's swing, so the state cannot wind up.
* ``fsettle`` adds 1 nA to every low-pass tail and switches in a 10 nA
  thin-oxide pair beside the integrator's, and a window pair steers up to a
  nanoamp into the summing nodes once the output DM leaves about 40 mV.

11. With ``fsettle`` high from power-up, the output DM swung between -1 V and
    +0.7 V for the whole 20 ms. Cause: the window path is a relay. Its rectified
    current crosses the 40 mV edge with a loop gain far above the amplifier's
    closed-loop bandwidth, so it overshoots into the other branch. A 15/16
    threshold (a 0.94 um device against a 1 um tail unit) with eight-fold copies
    then railed the output at -1.19 V in the operating point. Why it did not
    pull back was not settled; the threshold leaves only 6 % of the tail as
    margin. Fix: not adopted. The window must sit far outside the fast loop's
    range, with a smooth onset, and its threshold must be a count of the tail's
    own units.
12. Without the window path the fast loop took the output DM from -0.34 V to
    -29 mV in 2 ms and then stalled for about 10 ms with the integrator at its
    limit. Cause: the common-mode servo's linear tail had been left out of the
    scratch netlist, and the injector's mirror nodes were still at 0.06 to
    0.07 V after 8 ms, against 0.2 V when the same injector runs alone. At
    0.5 pA on about 128 fF of gate (estimated from the device areas) they take
    tens of milliseconds. Ammeters on every branch into the summing nodes
    showed the injector carrying 6 fA. Fix: the tail restored and the mirrors
    cut to 0.3/2 um. With ``fsettle`` held high the output DM then stayed within
    3 mV for 50 ms while the integrator state was still moving by tens of
    millivolts. By hand, the 10 nA fast pair puts the phase-2 zero near 20 Hz,
    against the plan's 250 Hz.
13. Releasing ``fsettle`` stopped ngspice with "timestep too small" (trouble
    with node ``inp``) as ``fsettle`` fell through about 0.8 V, with a 10 us and
    with a 1 ms edge, with and without ``chgtol=1e-16``. No node moved fast
    there. After the thick-oxide series switches were lengthened to 1 um, the
    operating point with ``fsettle`` high no longer converged, and the
    normal-mode gain bench read -28 dB at 60 dB. Fix: not adopted. The
    one-device runs show that a series switch cannot cut a picoamp tail at
    fast_hot anyway (``doc/picoamp_units.rst``). The next cut switches every
    fast tail at its gate only, with long units.

The normal-mode cut of attempt 11, before the fast settle was exercised, met the
gain rows at tt from the 20 ms operating point (gain60 -0.10 dB, gain40
-0.01 dB, bw60 3246 Hz, fhp60 0.076 Hz, fhp40 0.74 Hz). That state was not
settled, though: the output DM of the matched part sat at -0.35 V, and the
integrator state's common mode at 0.46 V against 0.9 V, still charging at
picoamps from power-up. The ``servo_dm`` probe read a flat -8 dB there, because
both input pairs were saturated. Every bench of the rebuilt servo must
therefore take its state from ``fsettle``. The integrator state also needs a
power-up common mode from capacitor ratios, 3:1 to vdd and vss.

The injector of attempt 13 (followers, a six-element divider and an NMOS pair
with a 1 pA tail, mirrored by 0.3/2 um PMOS devices into the summing nodes)
was then run as a block at each corner, with the state forced around 3/4 of the
supply and the summing nodes held at VDD/2 (scratch decks of its devices, kit
models, fed from a 50 pA ten-unit diode). The DM injection at 0.6 V of state DM
was 0.41 pA at tt and 0.34 pA at slow_hot, close to the design. At fast_hot it
was 0.09 pA with 0.95 pA standing on each side, because the PMOS mirrors at
0.5 pA sit 26 mV from their zero-drive floor and stop copying. At slow_cold the
operating point read nanoamps in the mirror outputs, which no device current can
explain, so that solution was not trusted. The next cut sizes every picoamp
mirror for at least 100 mV of gate drive at fast_hot (long, narrow devices, or
NMOS sinks), and sets the state's common mode from the headroom of the
integrator pair and the injector at slow_cold and fast_hot together.

14. A second cut in the same scratch copy applied those lessons. Every
    picoamp mirror is long enough for about 100 mV of gate drive at fast_hot.
    The injector is a PMOS pair with long NMOS sinks. The window tail and its
    threshold are 16 and 15 units of one diode, which puts the window's edge
    near 95 mV of output DM with a third of a nanoamp behind it. Every fast and
    gain-coded group is switched at its gate only. On the whole preamplifier at
    tt the gain bench met its rows from the 20 ms state (gain60 -0.14 dB,
    fhp60 0.18 Hz, fhp40 0.08 Hz). With ``fsettle`` asserted for the 20 ms
    operating point the output DM ended at -33 mV with the integrator state at
    +183 mV. After release it wandered to -169 mV at 20 ms, came back to -37 mV
    at 0.2 s and then ran to -0.78 V at 0.5 s. A bench of ``pseudor`` alone on a
    behavioural plant (C_T, Cf and an ideal OTA with one pole) was too stiff to
    finish half a second of transient in 20 minutes. Not adopted. The next step
    is to verify each block on its own at every corner, its range, gain and
    speed, before the whole loop is closed again.

    The second cut's injector was then run alone at every corner from a
    200 ms settling transient (scratch decks of its devices, kit models, the
    state forced around 3/4 of the supply, the summing nodes held at VDD/2; a
    plain ``op`` of these picoamp nodes gave nanoamps of either sign and was
    discarded). DM injection against state DM:

    ==========  ========  ========  ========  ================================
    corner      0.2 V     0.4 V     0.6 V     note
    ==========  ========  ========  ========  ================================
    tt          0.15 pA   0.29 pA   0.37 pA
    slow_cold   0.19 pA   0.31 pA   0.42 pA
    slow_hot    0.08 pA   0.18 pA   0.24 pA
    fast_hot    0.04 pA   0.05 pA   0.05 pA   the divider's taps follow one end
    ==========  ========  ========  ========  ================================

    With the six diode elements replaced by ideal 1 TOhm resistors the taps
    stayed at their midpoint at fast_hot, and the injection at 0.6 V rose to
    0.22 pA there and 0.28 pA at slow_hot. The divider of thin-oxide diode
    elements, each with its wells on its own terminals, therefore loses its
    ratio at fast_hot. Leakage of those wells into the substrate is the likely
    cause; it was not checked one element at a time. The same elements form
    the integrator's input taps of this cut and the attenuator of today's
    ``pseudor``. Tying the wells to a driven node instead would not be enough:
    a small PMOS drain still leaks about 47 fA into its well at fast_hot
    (``doc/picoamp_units.rst``), against an element current of tenths of a
    picoamp. The next cut needs no TOhm node in the injector's or the
    integrator's input, either a divider whose elements carry far more than
    the junction leakage or a wider linear range in the injector itself, and
    the injector's gain must be checked hot.

15. A third build followed the laws with other means, in a scratch netlist
    (``/tmp/pg3/dmservo.spice`` on this machine, not in the project). Its
    constants come from one ``vbp`` unit (50 nA) by decade counts of one
    thick-oxide unit, with no W/L step. The low-pass reads the outputs directly
    and cannot wind up, because its feedback tail is twice its input tail; it
    drives C_p = 0.2 pF per side. The integrator reads a quarter of the output
    DM from a sixteen-element divider, with a 0.5 pA tail and symmetric mirrors,
    so ``y`` can sit anywhere from about 0.1 V to VDD - 0.1 V on its 40 pF.
    The injector is a pair of 16:1 doublets with 0.31 pA tails, whose reference
    ``yr`` is a replica of its units at one tail's current. Fast settle raises
    every tail on one line exactly 1000 times and drives ``y`` from a 2.5 nA
    integrator of the output DM through a follower.

    Run alone (scratch decks of the block with its ports held by sources, kit
    models, 1 to 4 s transients from a 20 ms operating point):

    ==========  =========  ==============  ============  ==============  ======  ============
    corner      K (pS)     range (pA)      Gm (pS)       offset (mV)     a_l     w_l (1/s)
    ==========  =========  ==============  ============  ==============  ======  ============
    tt          2.1        +0.64 / -0.64   1.7           +3              0.57    0.65
    slow_cold   2.6        +0.61 / -0.61   1.9           0               0.60    0.65
    slow_hot    2.8        +1.16 / -0.94   1.6           +23             0.50    0.61
    fast_hot    2.9        +1.18 / -0.89   2.0           +9              0.40    0.60
    ==========  =========  ==============  ============  ==============  ======  ============

    K and the range are the DM injection against ``y - yr`` (range at
    -0.3 and +0.3 V; above the 0.64 pA of the tails the hot corners add the
    drain junctions of the pair). Gm is the integrator's current into ``y`` per
    volt of output DM, and the offset is the output DM at which that current
    is zero. The low-pass figures are from a 10 mV step read 3 s after it and
    its 63 % point, so a_l is low by up to 15 % and w_l high by up to 30 %.
    The design values were K = 2.1 pS, Gm = 1.8 pS,
    a_l = 1 and w_l = 0.31 /s. The injector and integrator cases ran with
    ngspice's default current tolerance of 1 pA and a 1 POhm shunt from every
    node to ground (``rshunt``), which they needed to converge, so their
    femtoamp figures, the offsets above all, are uncertain. The low-pass cases
    ran with a tolerance of 10 aA. At slow_hot the two PMOS mirror outputs of
    the integrator carried 317 and 324 fA with 0.45 and 0.83 V across them,
    about a fifth of the offset current. These runs predate the replica's
    follower and the fast-settle changes below.

    The whole preamplifier was then run at tt, matched, in a scratch copy of
    the tree (``pseudor`` with this block in place of its DM servo, an
    ``fsettle`` port through ``pitgain``, the OTA and bias on their schematics,
    the old CM servo, and a behavioural stand-in for the nanoamp window path).
    Each run is a transient of 0.3 to 0.6 s from the 20 ms operating point with
    ``fsettle`` high.

    * The replica diode alone drove ``yr``'s 34 gates. The operating point left
      ``yr`` at 1.16 V against about 0.44 V, and its 0.31 pA took about 0.4 s
      to pull it down. The injection moved with it and the output DM railed 50 ms after
      release. Fix: the replica drives only its own drain, and a 2.5 nA follower
      drives the injector's gates.
    * On release the fast line's pull-down and its pass gate overlapped on the
      soft edge and pulled ``rn1``, the master line, down. The tail lines took
      10 ms to recover, and ``yr`` moved by 0.1 V with them, which kicked the
      output DM by 80 mV. Fix: the fast line has its own ``vbp`` unit and diode,
      and the tail-line switch its own copy of ``rn5``.
    * The follower and its sink let go of ``y`` at different points of the
      release edge and moved it by 95 mV. Fix: one series switch joins the fast
      stage to ``y``.
    * With these fixes the release itself moved ``y`` by 3 mV and the output DM
      by less than 5 mV. After 100 ms of fast settle the output DM still ran
      from 0.9 mV to -253 mV in the 0.19 s after release, because ``y`` was
      still moving when ``fsettle`` fell. After 400 ms it went from 0.6 mV,
      20 ms after release, to 20.8 mV 0.16 s later.
    * In 20 ms the fast loop did not settle. ``y`` approached its final value
      with a time constant near 12 ms, against about 2 ms from the block rates,
      and in each of the six 20 ms runs the output DM sat at a rail at release
      or ran towards one after it. Why the loop is slower than its blocks was
      not settled.
    * One run ended its 20 ms with 54 mV between the summing nodes, a charge
      that the 0.6 pA injector cannot return in 20 ms. The window path of the
      first phase is needed for that.
    * The output divider's elements run in weak inversion. At -241 mV of output
      DM the integrator's taps were 16 mV apart instead of 60.

    The window path of the first phase was then drawn as a block of its own, in
    scratch (``/tmp/pgwin/window.spice`` with its bench ``bench_win.py`` on this
    machine, not in the project), and not yet joined to the servo. It compares
    each output with 0.4 VDD from a diode string on ``fsettle``, subtracts half
    of each pair's tail as a count of the tail's own unit, and steers the excess
    into the summing nodes through switches that open 40 to 55 mV inside the
    edge. One run of its bench, every corner matched, summing nodes held at
    VDD/2:

    ==========  ==========  ===================  ======================  ================
    corner      edge (V)    current beyond (nA)  inside the window (fA)  fsettle low (fA)
    ==========  ==========  ===================  ======================  ================
    tt          0.259       0.82 to 1.25         0.000 DM, 0.10 CM       0.10 per node
    slow_cold   0.236       0.87 to 1.19         0.000 DM, 0.01 CM       0.12 per node
    slow_hot    0.239       0.71 to 1.25         0.000 DM, 1.07 CM       1.07 per node
    fast_hot    0.279       0.72 to 1.30         0.000 DM, 1.20 CM       1.20 per node
    ==========  ==========  ===================  ======================  ================

    The current beyond is read 0.1 V past the edge and at the rail, and the
    inside figures over the whole window less 0.1 V. The DM current inside
    reads zero because the matched block is symmetric; its CM current is the
    leakage of the switch drains. On a behavioural plant (an ideal OTA, Cf and
    C_T) the output DM came from 1.0 V, or from a rail with 1 pC per side, into
    the window within 1 ms and stayed about 50 mV inside the edge without a
    limit cycle, at tt and fast_hot. The bench's own runs under mismatch (8
    samples at tt) put the edges at 0.218 to 0.268 V and left a CM current of
    0.12 to 0.84 nA while the path is active; they were not rerun for this
    note.

    A tool that would run these block cases at every corner from the project
    was written and dropped: with the replica's follower in place, some held
    cases crawl at 50 us steps and did not finish in 5 minutes. Not adopted:
    ``pitgain`` keeps ``pseudor``'s second build, so every row figure is that
    of the previous CI run. The third build still needs a fast loop that
    settles in 20 ms, the window path, the CM servo's current-source injectors,
    and runs under mismatch at every corner.
