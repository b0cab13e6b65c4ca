CMRR lost in the leakage servo
==============================

The ``cmrr`` mismatch run (30 fixed seeds) gave a worst CMRR of 35 dB at
fast_hot against the 55 dB limit, with the first servo of our own.

Cause: an electrode common mode at 50 Hz moves the summing nodes with it, and
the servo answers with a common-mode current through its two injector stacks.
Their mismatch turns a share of that current into a differential current,
which the 20 fF feedback capacitor integrates. By hand the CMRR is about
f/(delta f_c), for an injector mismatch delta and servo crossing f_c, so it
falls at the hot corners where leakage raises f_c.

Attempts, each a full ``cmrr`` run on the schematic:

1. Four 2/8 um injector pairs per side and a high-gain servo amplifier: worst
   35 dB at fast_hot, 42 dB at slow_hot.
2. Eight 16/8 um pairs per side (lower mismatch, half the small-signal
   conductance): worst 47 dB at fast_hot, 52 dB at tt.
3. As 2, with short mirrors in the servo amplifier, whose low output
   resistance lowers its gain: worst 57.5 dB at tt, 55.3 dB at slow_cold, 47.0 dB at fast_hot.
   The larger injectors also raised the noise at fast_hot to 170 nV/rtHz,
   from their 4kTG at zero bias.
4. Four pairs per side of long, narrow devices (2/64 um), which keeps the
   area for matching but cuts the zero-bias conductance, with the short
   mirrors of 3: worst 51.7 dB at fast_hot and 58.7 dB at tt, noise back at
   123 nV/rtHz at fast_hot. This is the design now.

Attempt 4 is the schematic of commit efb101b, whose CI run gave the same worst
figure (the README's table at commit 960cbb3). The runs of attempts 1 to 3,
and so of the 35 dB above, were not recorded beyond the bench and the
schematic.

The row stays open. The next step is to reference the servo to the electrode
common mode through matched capacitors, so it does not answer at 50 Hz at all.

A fifth attempt came with the differential DC servo, whose matched sources
returned part of the gate leakage to each summing node, so the common-mode servo
carried less current and answered a 50 Hz common mode with less conductance.
The ``cmrr`` bench of a CI run on the schematic of ``pseudor`` with the drawn
``ota`` and ``bias`` (commit cd877f2) gave a worst of 49.9 dB at fast_hot
sample 2, 5 of the 120 samples under 55 dB, and 60.3 dB at tt. Those sources
were removed afterwards to mend the start-up at slow_cold
(``doc/failures/dm_servo.rst``), and ``cmrr`` did not run again in this form.

A sixth attempt replaced the injector stacks with current sources, in a scratch
copy of ``pseudor`` with the rest of the tree unchanged. A thick-oxide pair with
a 20 pA tail (four 5 pA units of a count-mirror reference) compared the
summing-node CM with ``vcm``, and its branch currents were copied one to one
into both nodes, the reference branch as sources and the sense branch as sinks.
The 25 nA pair of the old servo stayed as a far path, whose branches were copied
into the nodes only above three quarters of its tail. ``signoff sim`` of
``servo_cm`` at tt gave 2.66 Hz with 74.8 degrees at 60 dB and 4.39 Hz with
82.3 degrees at 40 dB, and ``startup_cm`` was met at tt. ``cmrr`` at fast_hot
(30 samples) fell to 35.8 dB, with 24 samples under 55 dB. Cause: the mismatch
of the 10 pA standing copies is a DM current that the present DM servo cannot
return, so sample 6 sat at 0.85 V of output DM at the 20 ms operating point and
its AC answer was taken at a saturated output. Not adopted. The current-source
injectors need the rebuilt DM servo, with its range, and a CMRR taken from a
settled state.
