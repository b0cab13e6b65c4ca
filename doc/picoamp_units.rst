Picoamp current units
=====================

Every constant of the DM servo is a tail of a picoamp or below. The design
review (``doc/design_review.rst``) takes each of them from the 100 nA reference
by counts and series stacks of identical units rather than by a W/L step in
weak inversion. This note checks
such counts for one thick-oxide unit, ``sg13_hv_nmos`` w=0.5u l=16u ng=1
(as=ad=0.17p, ps=pd=1.68u), and records the leakage that a picoamp tail and an
integrator state node sit on.

Setup
-----

``tools/picoamp_units.py`` writes one ``.op`` deck for each of the four corners
and runs it in ngspice on the kit's PSP models (``cornerMOSlv.lib`` and
``cornerMOShv.lib``, no mismatch, ``num_threads=1``). Every figure below is
from one-device runs on the kit's models, printed by one run of::

   make picoamp    # python3 tools/picoamp_units.py

on top of commit 63b63ad with ngspice-45. The tool also prints each figure
as a ``corner.name = value`` line in A and V.

* Ratios: a diode of ten units (w=5u l=16u ng=10) is fed 50 pA from an ideal
  source and sets the common gate. One unit, five units in series, two units in
  series and one four-finger device (w=2u ng=4) mirror it, each with its drain
  held at 0.5 V by a voltage source. The ideal currents are 5, 1, 2.5 and
  20 pA. The common gate settles at 330 mV (tt), 461 mV (slow_cold), 252 mV
  (slow_hot) and 166 mV (fast_hot).
* Off current: gate, source and bulk at 0, drain at 0.5 V.
* Junction leakage: a 0.5/20 um device with its drain at 0.6 V and its gate
  0.2 V beyond the source in the off direction. The ``sg13_hv_nmos`` gate is at
  -0.2 V with source and bulk at 0. The ``sg13_hv_pmos`` source and bulk are at
  VDD and its gate at VDD + 0.2 V. The drain column is the current of the drain
  source, and the junction column is the model's own drain junction current
  (``ijd``). Both are positive for a reverse-biased junction.
* Gate voltage at 1 pA: a diode-connected ``sg13_hv_nmos`` fed 1 pA from an
  ideal source.
* The tool fails unless the reference diode and both 1 pA diodes carry the
  current of their source within 1 %.

Note that every drain current measured by a source contains the fixed
drain-source conductance of 1e-15 S that the PSP 103 code adds (``GMIN`` in
``PSP103_macrodefs.include``). It is 0.5 fA in the mirror and off devices,
0.6 fA in the junction ``sg13_hv_nmos`` and 1e-15 S times VDD - 0.6 V in the
junction ``sg13_hv_pmos``. It sets the thick-oxide off currents at slow_cold
and most of the drain column at tt and slow_cold. The model's ``ijd`` leaves it
out.

Results
-------

Count and series ratios, drains at 0.5 V:

   =========  =========  ============  ============  =============  ==========  =============  =============  ==============
   corner     unit (pA)  series5 (pA)  series2 (pA)  fingers4 (pA)  unit ratio  series5 ratio  series2 ratio  fingers4 ratio
   =========  =========  ============  ============  =============  ==========  =============  =============  ==============
   tt         5.004      1.015         2.525         20.02          1.0009      1.0155         1.0099         1.0008
   slow_cold  5.001      1.014         2.522         20             1.0003      1.0143         1.0089         1.0002
   slow_hot   5.006      1.018         2.527         20.02          1.0012      1.0181         1.0108         1.0010
   fast_hot   5.012      1.019         2.53          20.05          1.0025      1.0193         1.0121         1.0023
   =========  =========  ============  ============  =============  ==========  =============  =============  ==============

Off current at zero gate drive, drain at 0.5 V:

   ============  ========  =======  ==============  =============  =============
   device        W/L (um)  tt (pA)  slow_cold (pA)  slow_hot (pA)  fast_hot (pA)
   ============  ========  =======  ==============  =============  =============
   sg13_hv_nmos  1/4       0.00563  0.000561        0.147          0.918
   sg13_hv_nmos  1/40      0.00146  0.000551        0.0227         0.131
   sg13_hv_nmos  1/1       0.00866  0.000568        0.224          1.58
   sg13_lv_nmos  1/0.13    13.7     0.0289          17.3           982
   sg13_lv_nmos  1/1       189      1.79            559            8.02e+03
   ============  ========  =======  ==============  =============  =============

Drain of a 0.5/20 um device at 0.6 V, channel off:

   =========  ===============  ==================  ===============  ==================
   corner     nmos drain (fA)  nmos junction (fA)  pmos drain (fA)  pmos junction (fA)
   =========  ===============  ==================  ===============  ==================
   tt         0.757            0.155               0.71             0.106
   slow_cold  0.627            0.0265              0.48             0.000248
   slow_hot   2.43             1.62                30.6             29.9
   fast_hot   3.38             1.56                49.3             47.2
   =========  ===============  ==================  ===============  ==================

Gate-source voltage of a diode-connected ``sg13_hv_nmos`` at 1 pA:

   =========  ===============  ============
   corner     VGS 0.5/20 (mV)  VGS 1/2 (mV)
   =========  ===============  ============
   tt         280.6            184.0
   slow_cold  420.0            336.4
   slow_hot   190.5            77.1
   fast_hot   105.9            20.3
   =========  ===============  ============

What it means for the servo
---------------------------

* Count and series ratios of identical units hold at every corner. One unit
  and the four-finger device are within 0.25 % of the ideal, two units in
  series are 0.9 to 1.2 % high and five in series 1.4 to 1.9 % high. The
  picoamp loop constants can therefore come from the reference by counts.
* At fast_hot a thick-oxide device with zero gate drive still leaks 0.92 pA
  (1/4 um), 1.58 pA (1/1 um) and 0.13 pA (1/40 um). A thin-oxide device leaks
  0.98 nA (1/0.13 um) and 8.0 nA (1/1 um), and the 1/1 um device leaks more
  than the 1/0.13 um one at every corner, so a longer thin-oxide switch does
  not help. A picoamp tail therefore cannot be cut by a series switch and must
  be switched at its gate, with a long unit.
* At 1 pA and fast_hot the 1/2 um device sits only 20 mV above its source,
  against 106 mV for the 0.5/20 um device. A wide, short device at a picoamp
  is close to zero gate drive when hot, and the 1/1 and 1/4 um rows above show
  that its gate cannot turn it off either, so the switched unit must be long.
* At 85 C the drain junction of the 0.5/20 um device leaks 1.6 fA
  (``sg13_hv_nmos``) and 30 to 47 fA (``sg13_hv_pmos``), and the whole drain
  current is at most 49 fA. That bounds the current that a small drain adds at
  an integrator's state node to femtoamps.
