Local CMFB loses control at slow_cold
=====================================

With two replica-biased MR elements per side, an OTA scratch run on the
schematic at slow_cold settled with the first-stage outputs at 0.26 V and
``cmx`` at 0.57 V. The MR elements saturate at their forward current of a few
tens of picoamps, while the gates of the first-stage loads on ``cmx`` leak a
comparable current. The MR string then stops tying ``cmx`` to the outputs'
common mode, and the loop settles in a state with the sink's cascode in triode.

Fix: each MR string is eight elements with a forward current near 0.5 nA, so
the loads' gate leakage drops only a few millivolts across it, and a
diode-connected keeper from ``cmx`` to each output pulls ``cmx`` down if the
outputs ever fall far below it. The offset between ``cmx`` and the outputs'
common mode is 2 to 6 mV at the four corners (run not recorded).
