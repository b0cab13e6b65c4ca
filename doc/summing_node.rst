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
  level of the replica ``yr``, which is the integral pair's balance point, so a
  matched part starts with no DM injection.
* ``ka`` follows ``ctd`` at 1/10 around ``yr``. The integral pair compares ``ka``
  with ``yr`` and sets the range, its tail of 0.77 pA at 60 dB and tt (run not
  recorded). The proportional pair reads ``gpp``/``gpn`` with its own 0.41 pA
  tail, so the integral pair running near its range does not take the
  proportional gain with it. Both pairs share
  the output mirrors that sink from the summing nodes, and matched sources
  return their common-mode part.
* All tails come from one reference, ``pp``, 190 pA (run not recorded) in a
  wide diode taken from half a ``vbn`` unit. At 40 dB the feedback capacitance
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
  At power-up or after an electrode CM step ``ctl`` swings to a rail and the
  stacks conduct nanoamps, which charges C_T in milliseconds (DR-3).
* At tt the servo runs with ``ctl`` near 0.97 V and the summing-node CM about
  19 mV under VDD/2 (scratch transient of the whole preamplifier at commit
  d444cda, netlists not recorded), so its DC error is set by its low gain.

Pseudo-resistor stacks
----------------------

Four back-to-back elements per side still run from each summing node to the
opposite output. They carry about a femtoamp (run not recorded) and no longer
set the corner.

Figures
-------

The benches below judge this block in ``signoff/pitgain.toml``. Their figures
in the README table are from the CI run of commit 8cbf594, with the OTA and
bias extracted and the rest on the schematic. The figures in the
text above name their own runs.

* ``servo_dm`` and ``servo_cm`` break each loop inside ``pseudor`` at both
  settings and print the phase margin and the crossover.
* ``settle`` and ``leak`` settle without the tone for 3 s at steps of up to
  10 ms and print the output DM, its drift over the last half second, the
  summing-node CM and the 60 dB tone.
* ``gain`` prints the high-pass corner, which is the DM servo's.
