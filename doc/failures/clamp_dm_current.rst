Window clamps as a DM current at slow_cold
==========================================

With the window clamps and the twin of ``ka`` (``doc/failures/cm_startup_cold.rst``,
``doc/failures/dm_powerup_kick.rst``), fixed-seed mismatch sample 1 at
slow_cold, which had held its gain, railed its output after power-up.
``startup_gain`` (a 0.6 s start-up without the tone, then two periods of the
60 dB tone, femtoamp charge tolerance), circuits of commit 5ae05ef, OTA and
bias extracted, rest schematic, ``signoff sim`` at slow_cold:

==========  ====================  ====================
sample      output DM at 0.6 s    60 dB tone
==========  ====================  ====================
1           +1010 mV              28.3 dB low
2           -1049 mV              36.7 dB low
3           (not run)             (not run)
==========  ====================  ====================

With ``gmin`` at 1e-18 the same two samples gave the same figures, and sample
3 gave 0.01 dB low.

Cause: at slow_cold the injector stacks of the common-mode servo carry only
picoamps with ``ctl`` at VDD, so the low window clamp supplies most of the
input gates' current and the summing-node CM rests about 0.13 V under VDD/2.
There each clamp passes 1 to 2 pA (the clamp table in
``doc/summing_node.rst``). Its devices are 0.3 um wide and exponential in the
node voltage, so any difference between the two sides' clamps is a DM current:
2 % of 2 pA is already 40 fA, which moves the 60 dB output DM by 2 V/s, more
than the DM servo's integral path returns at -20 C within a second.

Attempts, each ``signoff sim`` of ``startup_gain`` at slow_cold with three
samples (a changed netlist draws other mismatch for the devices after the
change, so a sample number names another part in each):

1. Injector stacks of two 2u/128u elements per side in place of four 2u/64u. The
   elements take half of the stack's voltage each, so the stacks carry the
   gate current with ``ctl`` about 0.44 V above the summing nodes, and the
   summing-node CM rests about 13 mV under VDD/2 (sample 1, scratch
   transient), where the clamps pass femtoamps. Zero-bias conductance and gate
   area are those of the old stacks. Output DM at 0.6 s and tone: sample 1
   +873 mV and 2.72 dB low, sample 2 -1003 mV and 14.7 dB low, sample 3
   -203 mV and 0.19 dB high. Not adopted: from the DC state with the supply
   at 0 V (``startup_dc`` at slow_cold, ``gmin`` 1e-18) the run did not finish
   its 0.4 s within 60 minutes, and 40 ms took more than twice as long as with
   the four-element stacks, so the row could not run in CI. Whether the slow
   run hides a limit cycle of the common-mode loop was not found.
2. As 1, with the large-signal pairs' W/L ratio at 1:1000 in place of 1:3000,
   so that they take over from a smaller output DM: sample 1 +1017 mV and
   29.6 dB low, sample 2 -1028 mV and 28.9 dB low. Not adopted.
3. As 1, with the window clamps removed: sample 1 +803 mV and 2.06 dB low,
   sample 2 -1002 mV and 14.6 dB low, sample 3 +0.03 dB. Once the stacks hold
   the summing nodes the clamps no longer move the result.

Not mended. ``pseudor`` keeps its four-element stacks and its clamps, so the
clamps still carry the gate current at slow_cold and fixed-seed sample 1
fails there. Even without the clamps' current, samples 1 and 2 keep their
outputs near a rail 0.6 s after power-up (attempts 1 and 3): in a scratch
transient of sample 1 with the stacks of attempt 1 the output DM runs from
+0.35 V at 5 ms to +1.0 V at 0.2 s, about 40 fA of DM current on Cf, while the
integrator output ``ctd`` moves 28 mV in 0.6 s. The DM servo's integral path
is too slow at -20 C to return it, which is the open problem of the mismatched
rows (``doc/failures/dm_servo.rst``). The row ``startup_gain_mm`` judges three
samples at slow_cold in CI and is listed in ``signoff/pending``.
