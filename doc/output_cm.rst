Output common mode and bias
===========================

The output common mode is held by ``cmfb``, which sets the gate voltage
``vcmfb`` of the OTA's second-stage loads XM5P and XM5N. The bias nets that
every block uses come from ``bias``, which is fed by the 100 nA bench current.

Bias
----

* The bench current enters ``vbn`` directly and flows through a diode of two
  ``sg13_lv_nmos w=1u l=4u`` units. One unit therefore sinks 50 nA at
  VGS = ``vbn``, with its drain at ``vbn``.
* ``vbp`` is a diode of one ``sg13_lv_pmos w=1u l=4u`` unit fed by one NMOS
  unit. The NMOS output resistance is low (VA of 1 to 6 V), so a feeder with
  its drain at ``vbp`` would sink about a third more than a unit. The feeder is
  cascoded from ``vbnc`` to keep its VDS near ``vbn``.
* ``vbnc`` is the gate of two stacked diode-connected NMOS (0.5/16 over
  0.5/8 um). The stack is fed from its own half-unit PMOS mirror, so ``vbnc``
  does not depend on ``vbp``. There is no self-biased loop and no start-up
  circuit. The long bottom device keeps the OTA sink above its saturation
  voltage at fast_hot.
* ``vcm`` comes from two diode-connected ``sg13_lv_pmos w=0.3u l=100u`` in
  series, each with its bulk at its own source, so it sits at VDD/2. Only gates
  connect to it.

Output common-mode feedback
---------------------------

* Sense. Each output reaches the node ``sense`` through a stack of four
  back-to-back elements and a 0.1 pF ``cap_cmim``. An element is two
  diode-connected ``sg13_lv_pmos w=4u l=0.5u`` whose gates and drains share
  the middle node and whose wells sit on the outer terminals. Each element
  sees 50 mV of the 0.2 V peak swing and its I-V curve is odd, so nothing
  rectifies (DR-2). A further 25 fF from ``sense`` to each rail lowers the
  loop gain above the stack corner by a quarter.
* Reference. An exact copy of the sense network runs from ``vcm`` to the node
  ``reference``. The gate-leakage drop and the charge sharing at power-up are
  then the same on both inputs of the error amplifier and cancel.
* Error amplifier. An NMOS pair (1.5/1.5 um) with one ``vbn`` unit as tail and
  diode loads on both drains. The sense-side drain current is mirrored 1:1.35
  into the diode-connected ``sg13_lv_nmos w=0.4u l=16u`` (one tenth of XM5)
  whose gate is ``vcmfb``. A higher output common mode raises ``vcmfb``.

The stack resistance falls about 10000 times from slow_cold to fast_hot, while
the gate current of the pair changes far less. We therefore size the stacks at
slow_cold, where the pair leaks about 6 fA and the drop is 8.3 mV, and they
still present about 230 MOhm per side at fast_hot. These three figures are from
block-level scratch runs of ``bias``, ``ota`` and ``cmfb`` on the schematic,
with an ideal stand-in for the gain network; those decks are not committed. The 1:1.35 ratio centres
the output common mode over the corners. The diode must carry 28 to 48 nA,
because the current of the OTA's second stage does not track the ``vbn``
unit.

Dependence on the OTA
---------------------

Above the bandwidth of the OTA's local CMFB the common mode of ``ap`` and ``an``
would float, and Cc would couple the output common mode into it, with a second
pole near 10 kHz in the path from ``vcmfb`` to the outputs. The OTA therefore
carries 0.1 pF across each MR string (``doc/failures/output_cm_loop.rst``).

If the current of the OTA's second stage changes, the 1:1.35 ratio needs
re-centring: the static error moves by about 72 mV per unit of relative change
in the diode current (run not recorded).

Figures
-------

Apart from the static error per unit of diode current, the figures in the
sections above and under Hazards (the VA range, the fall in stack resistance,
the pair's leakage, the drop, the resistance at fast_hot, the diode current,
the second pole, the settling tail and the step limit) are from the block-level
scratch decks of commit 729bd9b. Those decks ran ``ota``, ``bias`` and ``cmfb``
on the schematic and the rest of the preamplifier as ideal parts. The rows of
this block in the README table are from the CI run of commit 4155a6a, with
the OTA and bias extracted and the rest on the schematic, and are
printed by these benches:

* ``loop`` prints ``cm_pm_deg``, the phase margin of the output CM loop, from a
  double injection at both OTA outputs driven in common.
* ``function`` prints ``vocm_err_mv``, the mean output CM against VDD/2 during
  the 40 Hz tone at 0.8 Vpp differential.
* ``startup`` and ``startup_cm`` print the time until the output CM stays within
  20 mV of VDD/2.

Hazards
-------

* ngspice does not find a DC operating point once two stacks of three or more
  elements meet at one node, at slow_cold in particular. Every bench therefore
  settles its operating point by a 20 ms transient
  (``doc/failures/dc_convergence.rst``).
* The settling tail of the sense node at slow_cold is about 0.2 s, set by the
  stack resistance and 0.1 pF.
* Supply-ramp transients stopped with "timestep too small" at node ``ibias``
  with a 50 us step limit in block-level runs. The ``startup`` benches of the
  whole preamplifier run with a 20 us limit at every corner.
