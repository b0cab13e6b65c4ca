Design review
=============

The plan was reviewed before design work, and the review was repeated on the
cases below. Each finding has its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. In the first two tables a
result without a named run is a figure of the first build on its schematic, from
the CI run of commit efb101b; the rows that the DC servo changed name their runs.
The last table names its runs. The runs behind the figures in the failing-case
column were not recorded, except in DR-1 (by hand, ``doc/gate_leakage.rst``)
and DR-5 (one-device ``.op`` runs, ``doc/failures/fvf_upper_bound.rst``). No
limit was eased.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - DR-1
     - Input gates leak picoamps into the summing nodes. A pseudo-resistor carrying I has only n UT/I of resistance, so f_hp60 would be hundreds of hertz and the summing-node CM would drift off VDD/2.
     - breaks locked rows
     - Common-mode leakage servo in ``pseudor``: sense gates against ``vcm``, an error amplifier whose output ``ctl`` drives both summing nodes through injector stacks that both source and sink. Gate current tabulated in ``doc/gate_leakage.rst``.
     - ``gain`` fhp60_hz: met, 0.55 Hz at tt (``highpass``, at most 1 Hz) and 0.31 to 2.30 Hz over the corners (``fhp60_all``, at most 5 Hz), CI run of 8cbf594. ``function`` vsum_cm_err_mv: within 22 mV at every corner. One-device ``.op`` of the input device (``make leakage``): 0.5 to 5.5 pA.
   * - DR-2
     - A single pseudo-resistor rectifies the 0.2 V peak swing and falls 40 to 80 times at fast_hot, so f_hp60 reaches 17 to 36 Hz.
     - breaks locked rows
     - Symmetric stacks of four back-to-back elements per side, wells on vdd. Same stacks in the ``cmfb`` sense.
     - Own row ``fhp60_all`` (at most 5 Hz at every corner): met, at most 2.30 Hz at fast_hot (CI run of 8cbf594). ``function`` at every corner: met.
   * - DR-3
     - The summing nodes start near 0 V and a pseudo-resistor needs seconds to charge them, so start-up fails.
     - breaks a locked row
     - The servo's injector stacks conduct nanoamps while the CM is far off, in either direction.
     - ``startup`` at every corner: met, 1 to 3 ms.
   * - DR-4
     - GBW set by the unloaded FVF Gm would be 29 to 48 MHz and pm40 would fall to about 42 deg.
     - breaks a locked row
     - R_X (two 30 kOhm rppd) between the X nodes with a 1:2 signal mirror, so Gm1 is near 1/R_X, and Cc = 0.5 pF.
     - ``loop`` pm40_deg at every corner: met, 55.1 to 69.1 deg (CI run of 8cbf594). ``openloop`` prints the OTA's unity-gain frequency, fu_mhz.
   * - DR-5
     - The FVF input window is bounded on both sides. With the kit's low NMOS threshold the plain NMOS FVF fails the upper bound at fast_hot by about 0.4 V.
     - breaks locked rows
     - The FVF is folded: PMOS shunt, PMOS drain source, NMOS sink at X (``doc/failures/fvf_upper_bound.rst``).
     - ``headroom`` at every corner: met, smallest margin 40 mV (slow_hot, upward).
   * - DR-6
     - Rows marked extracted would be judged on the schematic, and a kind-models configuration runs no DRC or LVS.
     - breaks stated requirements
     - ``layout/pitgain_core.py`` draws ``ota`` and ``bias`` from the kit's PCells. Both have ``layout`` keys in ``signoff/pitgain.toml`` and kind-analog configurations of their own.
     - ``signoff run signoff/ota.toml`` and ``signoff/bias.toml``: zero DRC errors and an LVS match, with one row each on the extracted cell (both ``SIGNOFF PASS`` in the CI run of cd877f2, and the layout fault is caught by LVS). Every bench of ``signoff/pitgain.toml`` runs on the two extracted netlists.
   * - DR-7
     - The ``cmfb`` error-amplifier gates leak through the sense stacks and put the output CM 0.1 to 0.3 V off.
     - breaks a locked row
     - Sense elements sized at slow_cold for a drop near 8 mV (block-level scratch decks, ``doc/output_cm.rst``), and an identical stack network on the reference input, so the drops cancel.
     - ``function`` vocm_err_mv (row ``output_cm``) at every corner: met, -4.8 to +18.1 mV.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - R2-1
     - A difference between the two sides' gate leakage flows through the stacks, which saturate near a femtoamp, so a real part drifts to a rail, while every row uses matched devices.
     - breaks the function on real parts
     - The DM servo of the DC-servo review below (M-1).
     - Own rows ``leak_vod`` and ``leak_tone``, with a 0.3 pA bench current from ``sump`` standing for the leakage mismatch that the kit's cards do not draw: leak_vod missed at three corners (730 mV at slow_cold after 3 s), leak_tone met (-0.19 dB worst), in the ``signoff sim`` run of the tree of commit 96f9e03 with the OTA and bias extracted; listed
   * - R2-2
     - After power-up a mismatched part holds a DM charge on C_T that only the stacks can remove, for seconds.
     - breaks a locked row on real parts
     - The DM servo (M-1, R3-3).
     - Own rows ``startup_mm`` and ``startup_cm_mm``: missed, up to 150 ms (4 of 10 and 7 of 10 samples at tt past 100 ms, same ``signoff sim`` run of 96f9e03); listed
   * - R2-3
     - A fixed sink recovers a high summing-node CM in seconds after the electrode CM rises.
     - breaks a locked row
     - The servo output swings to either rail and the injectors conduct alike both ways (``doc/failures/servo_sink.rst``).
     - Own row ``startup_cm``: electrodes at 0 V through start-up, then a CM step to VDD/2: met, at most 25 ms at slow_hot (local run of 5b3cd77). The kick leaves a DM offset near 0.2 V at tt (``signoff sim`` of the bench on the schematic before the DC servo, commit 960cbb3) that decays with the high-pass time constant; no row limits it yet.
   * - R2-4
     - Minimum-size servo sense gates have about 20 mV of offset, which moves the OTA input CM out of a thin headroom margin.
     - breaks a locked row
     - Sense gates are 8/8 um (about 1 mV sigma, run not recorded) since the servo supplies their leakage.
     - ``headroom`` at every corner. Own row ``settle_vsum_cm`` holds the summing-node CM of every mismatched sample within 20 mV of VDD/2, inside the smallest margin: missed at tt, -46.9 mV (3 of 10 samples, local run of 5b3cd77); listed
   * - R2-5
     - The FVF inner loops and the servo loop have no margin figure, and an oscillating OTA can still show normal AC results.
     - breaks a stated requirement
     - Probe benches that break each loop inside its cell (``tools/inner_loop.py``).
     - Own rows ``fvf_pm``, ``fvf_cm_pm``, ``servo_dm_pm`` and ``servo_cm_pm`` at every corner: met, fvf 75 and 77 deg worst, servo_dm 69.2 deg at slow_cold, servo_cm 104 deg at slow_hot. Own rows ``fast_step_overshoot`` and ``fast_step_ripple`` (1 mV step with a 1 ns edge at 40 dB, steps of at most 5 ns for 200 us): met, overshoot 12.8 % at fast_hot and ripple 48 uV at slow_cold (local run of 5b3cd77)

Review of the DC servo
----------------------

The first build met every row on matched parts and failed on mismatched ones.
The summing-node DC was redesigned (``doc/summing_node.rst``), and each case of
that review has a row or a run. Results are figures of the schematic of
``pseudor`` with the drawn and extracted ``ota`` and ``bias``, from the local
``signoff run`` of the tree of commit 5b3cd77. The CI run of commit 8cbf594,
which the README's results name, gave the same figure for every row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - M-1
     - Under the kit's fixed-seed mismatch at tt every sample railed within a second, because the stacks pass about a femtoamp and any DM current integrates on Cf.
     - breaks the main function on every real part
     - A DM servo with integral action in ``pseudor``: attenuator, picoamp Miller integrator, separate proportional and integral injector pairs, all tails from one reference. Benches that judge a mismatched part settle for 3 s first.
     - Own rows ``settle_vod``, ``settle_tone`` and ``settle_vsum_cm`` (10 samples at tt): settle_vod missed, -520 to +338 mV (10 of 10 samples outside); settle_tone missed in 1 of 10 samples (-0.52 dB); settle_vsum_cm missed in 3 of 10 (-46.9 mV); listed with ten attempts in ``doc/failures/dm_servo.rst``. Two samples run on to 10 s (scratch runs in ``doc/failures/dm_servo.rst``) still wandered by hundreds of millivolts.
   * - M-2
     - Matched at tt, a 300 mV differential electrode step during the tone left the output at a rail for more than 3 s.
     - breaks the main function after an electrode event
     - Two pairs with a 1:3000 W/L step drive the integrator with up to 40 pA once the output DM passes about 1 V (``doc/failures/dm_servo.rst``, attempts 3 and 7). Comparator-switched summing-node sinks and an integrator boost were tried in a scratch copy and not adopted (attempts 9 and 10).
     - Own row ``overload`` (at most 1 s, every corner): missed, 1.3 s at tt, slow_cold and slow_hot, the whole span after the step, and 0.23 s at fast_hot; listed
   * - R3-1
     - A two-terminal stack on the control node makes the loop first order, and the zero of its own capacitance sits at 4 to 37 Hz.
     - breaks a locked row
     - The integrator node ``y`` carries only the first stage, C_i and a gate. The proportional path is its own injector pair, not a capacitor. Every tail comes from the 100 nA reference.
     - Own row ``servo_dm_pm`` (at least 50 degrees at both settings, every corner): met, 69.2 deg at slow_cold. ``leak_vod`` and ``leak_tone`` with 0.3 pA from ``sump``: leak_vod missed at every corner (735 mV at slow_cold after 3 s), leak_tone met (-0.29 dB worst); listed
   * - R3-2
     - At 40 dB the DM loop gain is 9.9 times lower, and a settled state at 2 us steps would take hours of CPU.
     - breaks the CI time aim
     - The gain pins switch the injector tails by the same factor. Settling runs step at up to 10 ms with a tight charge tolerance, and every operating point steps at 10 us instead of 2 us. A settled transient costs about five minutes of one core (the ``settle`` row of ``doc/run_budget.rst``), so the 120 samples of ``cmrr`` still linearise the 20 ms state; a settled ``cmrr`` is listed in ``signoff/pending``.
     - The run's time, in the README and ``doc/run_budget.rst``: the local ``signoff run`` of 5b3cd77 took 28 minutes on 8 cores (207 core-minutes), against 58 minutes for the landing CI run of 4149177; the ``.ci/run`` of 8cbf594, with the model bench added, took 32 minutes (227 core-minutes). The settle rows run at tt only, listed
   * - R3-3
     - A mismatched power-up leaves tenths of a picocoulomb of DM that rails the outputs for longer than the 100 ms start-up limit, and a long overload winds the control node.
     - breaks a locked row on real parts
     - The integrator powers up at its balance point (replica ``yr``), so a matched part injects no DM while starting. The control node swings only inside the stage-2 range.
     - Own rows ``startup_mm`` and ``startup_cm_mm`` (10 samples at every corner): missed, 137.6 ms at slow_hot and 146.8 ms at tt (14 of 40 and 21 of 40 samples past 100 ms); listed

Changes to the architecture
---------------------------

The design departs from the plan in four places. Each was checked against the
cases above and is covered by the same benches.

* Folded FVF (DR-5).
* Current sources in strong inversion from two local reference diodes, and
  450 nA in each input branch, for flicker noise
  (``doc/failures/current_source_flicker.rst``).
* The local CMFB uses eight replica-biased MR elements per side, keepers, and
  0.1 pF across each MR string (``doc/failures/local_cmfb_latch.rst``,
  ``doc/failures/output_cm_loop.rst``).
* Every bench settles its operating point by a transient of 20 ms
  (``doc/failures/dc_convergence.rst``).
