Flicker noise of the current sources
====================================

The first OTA built its current sources and first-stage load from the
``w=1u l=4u`` bias units, all in moderate inversion with 4 to 12 um^2 of gate.
A ``.noise`` run of the OTA alone at tt (ideal bias, 1 kHz, schematic, run not
recorded) gave 346 nV/rtHz input-referred against the 150 nV/rtHz limit. The
contributions were led by the drain current source of the input device
(188 nV/rtHz per side), then the first-stage sink, mirror and load (65 to
76 nV/rtHz each), nearly all flicker.

Cause: the PSP cards give these small devices a large flicker noise, and a
current source in moderate inversion passes its gate noise through a gm/ID
near 20. A source on the FVF drain node is referred to the input by
gm_source/gm_input, and every source on the first-stage output by 1/Gm1.

Fix: the sources that carry signal run in strong inversion with large area
(gm/ID of 8 to 11 at tt, run not recorded, 40 to 90 um^2 each), fed from two
local reference diodes whose noise is common mode. The input current rose from
150 to 450 nA, which halves the input devices' thermal share, and the input
devices doubled to 200 um^2. The first-stage load became 3/12 um. The ``noise``
bench now gives 112.6 to 135.4 nV/rtHz over the four corners on the schematic
(the CI run of commit efb101b, whose table the README carried at commit
960cbb3).
