Summing-node DC
===============

The summing nodes ``sump`` and ``sumn`` connect only to capacitor top plates,
the OTA input gates and ``pseudor``. The input gates draw 0.5 to 5.5 pA each
(one-device ``.op`` runs, ``doc/gate_leakage.rst``), and every DM current that
is not returned integrates on the 20 fF Cf. ``pseudor`` therefore holds two
servos: a common-mode leakage servo that supplies the gate current and keeps the
summing-node CM at VDD/2, and a differential servo with integral action that
holds the output DM at zero and sets the high-pass corner.

Differential servo
------------------

The loop reads the output DM and returns a picoamp DM current into the summing
nodes. Every device whose current matters at that level is thick-oxide
``sg13_hv``, whose gates draw no tunnelling current.

* An attenuator of identical back-to-back diode elements between ``outp`` and
  ``outn`` gives two taps: ``gip``/``gin`` at 0.26 of the output DM and
  ``gpp``/``gpn`` at 1/65. Capacitors across the segments carry the same ratio
  where the elements' own corner falls below the loop's, at slow_cold.
* A Miller integrator (a first stage below a picoamp on 32 um^2 devices,
  C_i = 40 pF) reads ``gip``/``gin`` and drives ``ctd``. At power-up C_i holds ``ctd`` at the
  level of the replica ``yr``, which is the integral pair's balance point.
* ``ka`` follows ``ctd`` at 1/10 around ``yr``. The integral pair compares ``ka``
  with ``kb``, a twin of ``ka`` driven from ``yr`` alone, and sets the range.
  At power-up the pair's tail node couples the same kick into both gates
  (``doc/failures/dm_powerup_kick.rst``), so a matched part starts with no DM
  injection. Its tail is 0.77 pA at 60 dB and tt (run not recorded). The
  proportional pair reads ``gpp``/``gpn`` with its own 0.41 pA tail, so the
  integral pair running near its range does not take the proportional gain
  with it. Both pairs share the output mirrors that sink from the summing
  nodes, and the common-mode servo returns their common-mode sink.
* All tails come from one reference, ``pp``, 189 pA at tt and 153 to 242 pA
  over the corners (the extracted bias block with the six reference devices of
  ``pseudor``, scratch runs), in a wide diode taken from half a ``vbn`` unit. At 40 dB the feedback capacitance
  is 9.9 Cf, so the gain pins switch in more tail units.
* Two pairs with a 1:3000 W/L ratio drive the integrator with up to 40 pA once
  the output DM passes about 1 V, so a railed part leaves the rail in about a
  second instead of ten (scratch runs at tt, attempt 7 in
  ``doc/failures/dm_servo.rst``).

The crossover and the zero follow the reference currents, the capacitor ratios
and UT, not the corner's leakage. The W/L steps from the reference to the tails
do not hold over corners, though: a 0.3u/30u tail carries 0.41 pA at tt,
0.06 pA at slow_cold and 1.2 pA at fast_hot (one-device runs), so the range is
smallest at slow_cold. The three laws of the plan hold by
construction: the integrator node ``y`` carries only the first stage, the
Miller capacitor and a gate; no two-terminal element hangs on it; and the
proportional path is a separate pair rather than a capacitor, so no zero law
ties the range to a C_p.

The static error of the loop is the integrator's input offset referred to the
output and any static current at ``y`` divided by the integrator's
transconductance of a few picosiemens. A
femtoamp at ``y`` is a fraction of a millivolt of output DM.

Common-mode leakage servo
-------------------------

* An NMOS pair compares the mean of ``sump`` and ``sumn`` (two 8/8 um gates in
  parallel) with ``vcm`` (two more). The sense gates are large for offset.
* Both branch currents are mirrored to the output ``ctl``. The mirrors are
  short, so the amplifier's gain, and with it the servo's loop gain, is low.
* ``ctl`` feeds each summing node through four anti-parallel pairs of
  diode-connected ``sg13_lv_pmos w=2u l=64u``, each device in its own well.
  At power-up or after an electrode CM step ``ctl`` swings to a rail, and the
  stacks conduct nanoamps at tt and the hot corners but only picoamps at
  slow_cold. With 0.94 V across it (``ctl`` at 1.08 V, the summing node at
  0.14 V) one stack passes 4.1 pA at slow_cold, against 138 pA at tt and
  2.3 nA at fast_hot (scratch ``.op`` of one stack on the kit's models). At
  slow_cold ``ctl`` rests at VDD, and the low window clamp below supplies the
  rest of the gate current.
* At tt the servo runs with ``ctl`` near 0.97 V and the summing-node CM about
  19 mV under VDD/2 (scratch transient of the whole preamplifier at commit
  d444cda, netlists not recorded), so its DC error is set by its low gain.

Window clamps
-------------

Two clamps per side hold the summing nodes inside a window around VDD/2 where
the stacks cannot, at power-up with the electrodes applied first, after an
electrode CM step, and whenever the outputs rail (``doc/failures/cm_startup_cold.rst``).
Both are exponential in the summing-node voltage and switch nothing, so the
CM loop stays linear inside the window.

* Low clamp: a thick-oxide follower from ``vdd`` into each node. Its gate
  ``vgc`` comes from a wide replica that stands on ``ve``, a long thin-oxide
  diode at a quarter ``vbp`` unit (0.37 V at slow_cold, 0.29 V at tt), so the
  followers conduct when a node falls towards ``ve``.
* High clamp: a thick-oxide diode from each node into ``vsh``, the source of a
  replica whose gate ``veh`` sits one PMOS diode under ``vdd`` (0.71 V at
  slow_cold, 0.92 V at tt). The clamps' total current is bounded by the
  replica's sink, an eighth ``vbn`` unit.

Current into one summing node held at VDD/2 + dV, clamps alone, in pA
(positive into the node; scratch ``.op`` of the clamp devices of ``pseudor``
with the schematic bias block on the kit's models):

=========  ========  =========  =========  ========  =========  =========  ========
corner     dV -0.3   dV -0.2    dV -0.15   dV 0      dV +0.15   dV +0.2    dV +0.3
=========  ========  =========  =========  ========  =========  =========  ========
tt         4.2       0.089      0.013      -0.00001  -0.019     -0.085     -1.7
slow_cold  1077      20.4       2.09       -0.016    -3.47      -19.8      -406
slow_hot   230       9.8        1.95       -0.0035   -0.61      -2.09      -24.5
fast_hot   0.046     0.0003     -0.0016    -0.0031   -0.0045    -0.0058    -0.022
=========  ========  =========  =========  ========  =========  =========  ========

At VDD/2 the two clamps of a node pass at most 16 fA together, which the CM
servo absorbs. On mismatched parts the difference between the two sides'
clamps is a DM current that rails fixed-seed sample 1 at slow_cold
(``doc/failures/clamp_dm_current.rst``). At slow_cold the summing-node CM rests where the low
clamp meets the gate current, about 0.13 V under VDD/2 (scratch transient of
the whole preamplifier at slow_cold). With the twin of ``ka`` the clamps raise
the idle supply current at tt from 3.647 to 3.676 uA (``signoff sim`` of
``supply``, OTA and bias extracted).

Pseudo-resistor stacks
----------------------

Four back-to-back elements per side still run from each summing node to the
opposite output. They carry about a femtoamp (run not recorded) and no longer
set the corner.

Figures
-------

The benches below judge this block in ``signoff/pitgain.toml``. Their figures
in the README table are from the CI run of commit 4155a6a, with the OTA and
bias extracted and the rest on the schematic. The figures in the
text above name their own runs.

* ``servo_dm`` and ``servo_cm`` break each loop inside ``pseudor`` at both
  settings and print the phase margin and the crossover.
* ``settle`` and ``leak`` settle without the tone for 3 s at steps of up to
  10 ms and print the output DM, its drift over the last half second, the
  summing-node CM and the 60 dB tone.
* ``gain`` prints the high-pass corner, which is the DM servo's.

DM current of mismatched parts
------------------------------

The injector range of the rebuilt servo is set from the DM current that each
mismatched part's summing nodes need. ``benches/dm_current.sp`` holds the
output DM at zero with an ideal proportional-integral bench servo, which crosses
at 100 Hz with its zero at 25 Hz, and prints the current it draws out of
``sump`` and pushes into ``sumn``. The bench servo is a stimulus outside the
IP. The DM servo of ``pseudor`` stays in the circuit, but it is far slower and
sees almost no error, so the figure is the current needed beyond its injection
at its power-up balance. ``make dm-current`` runs 10 fixed-seed samples at every
corner, outside CI. The figures below are from that bench through ``signoff
sim`` on the circuits of commit f6603d0 (``make dm-current`` on commit bc12244 gave the same figures), at 60 dB, with the OTA and bias extracted
and the rest on the schematic.

==========  =================  ====================  ==================
corner      largest (pA)       sample                residual DM (mV)
==========  =================  ====================  ==================
tt          0.113              9                     at most 2.2
slow_cold   0.088              3                     at most 2.6
slow_hot    0.106              4                     at most 1.5
fast_hot    0.196              9                     at most 1.8
==========  =================  ====================  ==================

The matched part at tt needs -0.001 pA. A bench current of 0.3 pA drawn from
``sump`` alone moved the reading by -0.150 pA, its DM half, which checks the
bench's sign and scale. The readings depend on the time step at the 0.1 pA
level: fast_hot sample 9 read -0.196 pA at 5 us steps and -0.25 to -0.32 pA at
2.5, 7, 10 and 20 us, while the matched part stays within 0.01 pA. Even the
largest of those readings gives 1.5 x 0.32 = 0.48 pA, so the floor of 0.5 pA
sets I_range. The behavioural deck uses 1 pA.

Behavioural loop deck
---------------------

``model/servo_loop.cir`` is a behavioural ngspice deck of both summing-node
loops, outside the IP, with no transistors and no kit models. It models the
servo as we plan to build it next, with the proportional path through C_p and
the fast-settle input ``fsettle``, rather than the ``pseudor`` described above.
``tools/servo_loop.py`` writes each corner's element values beside the deck,
runs it and prints the figures. A corner takes about a second::

   make servo-loop CORNER=all    # or tt, slow_cold, slow_hot, fast_hot

The plant is modelled as follows:

* The OTA is a DM voltage-controlled source with the A0 and p1 of the model fit
  at each corner. Its outputs follow a tanh to the rails, and their CM is held
  at VDD/2 by an ideal element.
* Each summing node carries capin's capacitors, C_p, the 50 fF wire load and
  about 0.4 pF of input gate (from the gm/ID tables), so C_T is 20.69 pF at both
  settings. The feedback capacitance is Cf = 20.016 fF at 60 dB and 9.911 Cf at
  40 dB. The electrodes are grounded.
* A DM current leaves one summing node and enters the other in halves, and it
  moves the output DM at I/Cf. The injection range I_range is therefore the
  tail of the integral pair, and the gate-current difference of the two input
  devices is the DM current the servo must return.

DM servo
~~~~~~~~

The proportional path is a Gm-C low-pass of the output DM,
v_lp = a_l v_od w_l/(s + w_l). Its two outputs drive C_p into the summing nodes
with the polarity of Cf. The input transconductor saturates while the feedback
one does not, so v_lp stays within 1 V without a clamp on the node.

The integral path integrates the output DM at w_k on a node of its own and
drives the injector I_inj = I_range tanh(K v_int/I_range). The integrator's input
pair reads the attenuator's 0.26 tap, so its tanh spans 2 n UT/0.26 of output
DM. Its output devices leave saturation at +-2 I_range/K, where the injection
reaches 0.96 I_range, so the node cannot wind up. At small signal the loop
obeys::

   Cf s^3 + (Cf + a_l C_p) w_l s^2 + G_K s + G_K w_l = 0,    G_K = K w_k

The runner prints the roots of this polynomial with their damping, and it fails
if the deck's own loop at normal rates is more than 5 % or 3 degrees away from it.

While ``fsettle`` is asserted and ``|v_od|`` is above 0.3 V (phase 1), a charge
path of 1 nA per side, steered by the sign of v_od, returns the summing-node
charge. It is zero inside the window (a tanh with a 10 mV knee). Inside the
window (phase 2) w_l rises N = 1000 times and w_k N^2 times, with K and C_p unchanged, so every root rises
N times and the integrator holds the injection when ``fsettle`` falls. The
benches assert it for 20 ms.

The low-pass gain follows the gain code (a_l = 1 at 60 dB, 10 at 40 dB) and
w_l does not. At 40 dB the feedback capacitance is 9.911 Cf, about as large as
C_p. The proportional conductance C_p w_l then acts only within a factor
C_p/Cf_eff, about one, of w_l, and no damped crossover exists unless the
low-pass gain rises by the gain ratio. With a_l = 10 the loop has the same shape
at both settings. The integrator's tails also follow the code, so w_k is 9.911
times higher at 40 dB, while K stays.

CM servo
~~~~~~~~

A flat-gain amplifier A_cm reads (v(sump) + v(sumn))/2 - VDD/2 and drives the
gates of a current source and a current sink on each summing node. Both stand
at I_q/2 from the reference, so each side delivers
I_q sinh(v/(n UT)), capped at 5 nA, with a small-signal transconductance
gm_cm = I_q/(n UT). The plant is 1/(s C_T), and A_cm gm_cm/(2 pi C_T) is 1 Hz
at tt. The gate leakage of each input device at 450 nA loads both nodes.

Design values
~~~~~~~~~~~~~

These are design values at 60 dB and tt, until transistor runs replace them.
Every servo transconductance is a weak-inversion pair (n = 1.3) on a fixed
share of the 100 nA reference, so w_l, w_k and K scale as 1/UT over the corners.
I_range, I_q and A_cm do not move.

=========  ==============  ==============================================
value      at tt           set by
=========  ==============  ==============================================
w_l        0.314 1/s       crossover of 0.5 Hz, 2 pi f_c Cf/(a_l C_p)
G_K        9.88e-14 S/s    zero at f_c/2, 2 pi (f_c/2) C_p w_l
K          14.9 pA/V       I_range/(2 n UT)
w_k        6.64e-3 1/s     G_K/K
I_range    1 pA            at least 0.5 pA and 1.5 times the largest need
C_p        0.2 pF          per side
I_fast     1 nA            per side
I_q        2 pA            1/50000 of the reference
A_cm       2.19            CM crossover of 1 Hz at tt
=========  ==============  ==============================================

Results
~~~~~~~

The figures below come from the behavioural deck (the model), printed by
``make servo-loop CORNER=all``. The element values are those that
``tools/servo_loop.py`` lists with their sources, namely capin's capacitors,
A0 and p1 of the model fit, the gate leakage at 450 nA and the design values
above. The rail cases start at an output DM of +-(VDD - 0.1 V), which is
+-1.1 V at tt. Both signs of every rail and release case give the same figures
to four digits, and the drift changes sign with the current.

=============================================  ========  =========  ========  ========
figure                                         tt        slow_cold  slow_hot  fast_hot
=============================================  ========  =========  ========  ========
DM crossover, 60 dB (Hz)                       0.523     0.622      0.439     0.436
DM phase margin, 60 dB (deg)                   68.8      68.9       68.9      68.7
DM crossover, 40 dB (Hz)                       0.533     0.632      0.447     0.447
DM phase margin, 40 dB (deg)                   69.4      69.5       69.4      69.4
real root, 60 dB (Hz)                          0.068     0.080      0.057     0.057
complex pair, 60 dB (Hz)                       0.304     0.360      0.255     0.255
damping of the pair, 60 dB                     0.79      0.79       0.79      0.79
damping of the pair, 40 dB                     0.80      0.80       0.80      0.80
best damping at 40 dB with a_l = 1             0.21      0.21       0.21      0.21
DM crossover in phase 2, 60 dB (Hz)            517       609        432       432
DM phase margin in phase 2, 60 dB (deg)        59.2      56.5       58.5      61.2
DM crossover in phase 2, 40 dB (Hz)            533       632        447       447
DM phase margin in phase 2, 40 dB (deg)        68.4      68.2       68.4      68.6
CM crossover, A_cm gm_cm/(2 pi C_T) (Hz)       1.00      1.19       0.84      0.84
CM crossover at the operating point (Hz)       1.29      1.22       0.88      2.44
CM phase margin (deg)                          90        90         90        90
summing-node CM error (mV)                     -11.6     -3.3       -5.5      -32.1
recovery from a rail (s)                       2.82      2.33       3.23      3.41
recovery from a rail with fsettle (ms)         1.25      1.09       0.79      1.32
peak after release, rail case (mV)             4.65      1.30       0.92      11.8
peak after release, 0.9 I_range (mV)           448       79.0       880       881
drift after release, +0.9 I_range (mV/s)       41.1      -7.90      173       175
peak after release, I_range/1.5 (mV)           0.307     0.178      5.40      5.35
drift after release, I_range/1.5 (mV/s)        -0.140    -0.082     2.24      2.22
peak after release, 0.3 pA (mV)                0.247     0.039      1.27      1.27
drift after release, 0.3 pA (mV/s)             -0.116    -0.013     -0.697    -0.699
=============================================  ========  =========  ========  ========

Recovery is the time after which ``|v_od|`` stays under 20 mV. The runs without
``fsettle`` last 10 s, and the others assert it from t = 0 for 20 ms and run to
1 s (rails) or 2 s (releases, from zero state). Drift is taken over the last
0.2 s. The injection range is 1 pA, of which the integrator's limit reaches
0.96 pA.

What we read from them:

* At normal rates the deck agrees with the polynomial. Its crossover is 0.1 to
  2 % lower, because the main loop's gain of about 65 at 60 dB is finite, and
  the margins differ by less than 0.5 degrees. The shape does not move over the
  corners, only the speed.
* In phase 2 at 60 dB the crossover near 500 Hz lies within a decade of the main
  loop's 3 kHz bandwidth, which the polynomial leaves out, and it costs 8 to 13
  degrees of margin. At 40 dB the main loop is ten times faster and 68 degrees
  remain.
* Without ``fsettle`` a railed part takes 2.3 to 3.4 s, set by the real root
  at 0.06 to 0.08 Hz. With it the output is inside 20 mV after about a millisecond.
  What is left at release is the integrator's remainder after 20 ms of phase 2,
  which the slow loop then removes, at most 11.8 mV at fast_hot.
* A release at 0.9 I_range fails at every corner. There the injector's slope is
  1 - 0.9^2 = 0.19 of K, so G_K and the phase-2 roots drop about five times,
  20 ms no longer settles the integrator, and the normal loop drifts off by up
  to 0.88 V. At I_range/1.5, the edge of the sizing rule, the peak stays at
  5.4 mV or less. The rule of 1.5 times the largest DM current therefore holds
  in the model, and a margin of 10 % does not.
* The injectors carry the gate leakage at the operating point, which raises
  their slope to sqrt(I_q^2 + I_leak^2)/(n UT). The CM crossover is therefore
  2.44 Hz at fast_hot, within its 5 Hz limit. The flat gain of 2.19 leaves a
  static CM error of n UT asinh(I_leak/I_q)/A_cm, which is -32 mV at fast_hot.
  By the same formulas, I_q = 1 pA would give 4.7 Hz and -22 mV there.
