Differential DC servo
=====================

The first build had no DC path for the summing-node DM: a mismatched part
railed within a second. The servo in ``pseudor`` took five schematic versions
to reach the design now in place. Each was judged at tt on the whole
preamplifier with a transient of 3 s from the 20 ms operating point, matched,
with a 0.3 pA bench current from ``sump`` and with fixed-seed mismatch. The
runs are scratch decks outside the project; the figures below are from them.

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
8. The CI run of the commit before this note stopped the matched start-up run
   at slow_cold with "timestep too small" 0.3 ms into the supply ramp, and
   signoff still read its figures (149.975 ms). Cause: the matched sources
   that returned the pairs' common-mode sink to the summing nodes, found by
   removing parts one at a time (start-up then 2.7 ms, as before the servo).
   Fix: the sources were removed, and every transient bench now stops with an
   error when its run ends early.

What stays open is listed in ``signoff/pending`` with its figures.
