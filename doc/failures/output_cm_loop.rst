Output common-mode loop unstable
================================

With the first complete OTA the output CMFB loop had a phase margin of -22 deg
at tt, -14 deg at slow_hot and -6 deg at fast_hot (scratch loop-gain runs of
``ota``, ``bias`` and ``cmfb`` on the schematic, commit 729bd9b), and the
outputs oscillated near 34 kHz in a transient of the same decks. No sizing
inside ``cmfb`` fixed it.

Cause: above the local CMFB's bandwidth the common mode of the first-stage
outputs floats, and the Miller capacitors couple the output common mode into
it, which puts a second pole near 10 kHz (same decks) in the path from ``vcmfb``
to the outputs.

Fix: a 0.1 pF ``cap_cmim`` across each MR string, from ``ap`` and ``an`` to
``cmx``. The ``loop`` bench now gives a common-mode margin of 59 to 80 deg over
the corners (run not recorded), at a cost of about 1.4 deg of differential
margin at 40 dB and tt (same decks of commit 729bd9b, ``doc/output_cm.rst``).
