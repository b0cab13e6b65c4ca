Gate leakage of the OTA input device
====================================

The OTA input pair is ``sg13_lv_nmos w=40u l=5u ng=8``, 200 um^2 of thin gate
oxide per device, sized for the flicker budget. Its gates are the summing nodes
``sump`` and ``sumn``, which have no DC path other than the pseudo-resistor
stacks and the common-mode leakage servo. The kit's PSP cards model gate
tunnelling, so every gate current of the input devices has to come from that
servo.

Setup
-----

``tools/gate_leakage.py`` writes a one-device ``.op`` deck for each of the four
corners, runs it in ngspice on the kit's PSP models and prints the tables
below. Every figure here is from those transistor-level runs::

   make leakage    # python3 tools/gate_leakage.py

* The gate sits at VDD/2 of the corner, the drain 0.2 V above it, and the bulk
  at vss.
* In the first table the source is held 0.2 V below the gate. A minimum-size
  device (0.15/0.13 um) and a 2/2 um device sit at the same bias for
  comparison.
* In the second table the source is fed with 450 nA, close to the current of
  each input device in the OTA, so VGS settles near where the circuit puts it.
  The circuit itself runs each input device at 493 nA at tt, from an ngspice
  ``.op`` of the whole schematic at commit f6603d0, taken like the ``supply``
  bench after a 20 ms ``optran``. Fed with 493 nA, the tt device draws 1.81 pA
  (``python3 tools/gate_leakage.py --corner tt --current 493e-9``).
* Ig is the model's own total gate current (``igs + igd + igb``), positive when
  it flows from the summing node into the gate. A 0 V source in series with
  each gate checks its name and sign. That probe resolves only 1e-16 to
  1e-14 A here, so it is not used for the figures.

Results
-------

Fixed bias (source 0.2 V below the gate):

   =========  =======  ===========  ========  =========  =========  =========  =========  =========  ================
   corner     device   W/L/ng (um)  VGS (mV)  ID (nA)    Ig (pA)    to S (pA)  to D (pA)  to B (pA)  Ig/area (fA/um2)
   =========  =======  ===========  ========  =========  =========  =========  =========  =========  ================
   tt         input    40/5/8       200       871.3      3.25       1.8        1.44       2.6e-10    16.2
   tt         minimum  0.15/0.13/1  200       0.08694    -0.00052   0.000469   -0.000989  7.1e-18    -26.7
   tt         square   2/2/1        200       40.13      0.0343     0.0259     0.00845    3.2e-12    8.58
   slow_cold  input    40/5/8       200       76.04      0.0775     0.0608     0.0167     5.5e-12    0.388
   slow_cold  minimum  0.15/0.13/1  200       0.0002425  -6.61e-05  6.02e-05   -0.000126  6.7e-21    -3.39
   slow_cold  square   2/2/1        200       1.983      -4.81e-06  0.00111    -0.00111   4.6e-14    -0.0012
   slow_hot   input    40/5/8       200       1468       2.03       1.09       0.946      2.6e-10    10.2
   slow_hot   minimum  0.15/0.13/1  200       0.06678    -0.000185  0.000162   -0.000348  4.5e-18    -9.5
   slow_hot   square   2/2/1        200       68.47      0.0241     0.0151     0.00895    3.3e-12    6.02
   fast_hot   input    40/5/8       200       4619       66.3       35.4       30.9       7.2e-09    332
   fast_hot   minimum  0.15/0.13/1  200       5.286      -0.00417   0.00372    -0.00789   1.5e-15    -214
   fast_hot   square   2/2/1        200       347        1.1        0.627      0.471      1.2e-10    275
   =========  =======  ===========  ========  =========  =========  =========  =========  =========  ================

Input device at 450 nA:

   =========  ======  ===========  ========  =======  =======  =========  =========  =========  ================
   corner     device  W/L/ng (um)  VGS (mV)  ID (nA)  Ig (pA)  to S (pA)  to D (pA)  to B (pA)  Ig/area (fA/um2)
   =========  ======  ===========  ========  =======  =======  =========  =========  =========  ================
   tt         input   40/5/8       181       450      1.65     0.99       0.657      1.4e-10    8.23
   slow_cold  input   40/5/8       242       450      0.515    0.283      0.232      3.1e-11    2.58
   slow_hot   input   40/5/8       158       450      0.608    0.36       0.249      8.3e-11    3.04
   fast_hot   input   40/5/8       109       450      5.54     3.9        1.63       7.5e-10    27.7
   =========  ======  ===========  ========  =======  =======  =========  =========  =========  ================

What it means for the summing node
----------------------------------

* At 450 nA the input device draws 0.52 pA (slow_cold) to 5.5 pA (fast_hot)
  from its summing node into the gate, and 1.65 pA at tt (1.81 pA at the
  493 nA of the circuit).
  The sign is the same at all four corners, so the servo must always source
  current into both summing nodes.
* Without the servo that current would flow through the pseudo-resistor stack,
  whose incremental resistance is only n UT/I. By hand, f_hp = I/(2 pi n UT Cf)
  is about 450 Hz for I = 2 pA, Cf = 20 fF and n UT = 35 mV, so the
  pseudo-resistors must carry differential current only.
* The current rises steeply with gate drive. With the source held 0.2 V below
  the gate the fast_hot device carries 4.6 uA and leaks 66 pA. The servo range
  should therefore be set with a wide margin over the 450 nA figures.
* The minimum-size device leaks femtoamps out of its gate, because tunnelling
  into the drain overlap dominates such a short gate. A gate of that size on the
  summing node therefore adds almost nothing to what the servo must supply.
* The 2/2 um device at the same bias leaks 8.6 fA/um^2 at tt against
  16 fA/um^2 for the input device, which carries more current per square
  (109 against 40 nA). Gate current per um^2 for every length and corner over
  the whole VGS sweep is in the ``ig_per_um2`` column of the gm/ID tables in
  ``tools/gmid/``.
* The difference between the two sides is not served by the common-mode servo.
  It flows through the stacks and gives an output offset.
