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
     - ``gain`` fhp60_hz: met, 0.55 Hz at tt (``highpass``, at most 1 Hz) and 0.23 to 2.32 Hz over the corners (``fhp60_all``, at most 5 Hz), CI run of 4155a6a. ``function`` vsum_cm_err_mv: within 22 mV at every corner. One-device ``.op`` of the input device (``make leakage``): 0.5 to 5.5 pA.
   * - DR-2
     - A single pseudo-resistor rectifies the 0.2 V peak swing and falls 40 to 80 times at fast_hot, so f_hp60 reaches 17 to 36 Hz.
     - breaks locked rows
     - Symmetric stacks of four back-to-back elements per side, wells on vdd. Same stacks in the ``cmfb`` sense.
     - Own row ``fhp60_all`` (at most 5 Hz at every corner): met, at most 2.32 Hz at fast_hot (CI run of 4155a6a). ``function`` at every corner: met.
   * - DR-3
     - The summing nodes start near 0 V and a pseudo-resistor needs seconds to charge them, so start-up fails.
     - breaks a locked row
     - The servo's injector stacks conduct nanoamps while the CM is far off, in either direction. This does not hold at slow_cold, where they carry picoamps (``doc/summing_node.rst``).
     - ``startup`` at every corner: met, 1 to 3 ms.
   * - DR-4
     - GBW set by the unloaded FVF Gm would be 29 to 48 MHz and pm40 would fall to about 42 deg.
     - breaks a locked row
     - R_X (two 30 kOhm rppd) between the X nodes with a 1:2 signal mirror, so Gm1 is near 1/R_X, and Cc = 0.5 pF.
     - ``loop`` pm40_deg at every corner: met, 55.2 to 69.1 deg (CI run of 4155a6a). ``openloop`` prints the OTA's unity-gain frequency, fu_mhz.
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
     - Own rows ``leak_vod`` and ``leak_tone``, with a 0.3 pA bench current from ``sump`` standing for the leakage mismatch that the kit's cards do not draw: leak_vod missed at every corner (-683 mV at fast_hot and 425 mV at slow_cold after 3 s), leak_tone met (-0.28 dB worst), in the CI run of commit a7f2c9d; listed
   * - R2-2
     - After power-up a mismatched part holds a DM charge on C_T that only the stacks can remove, for seconds.
     - breaks a locked row on real parts
     - The DM servo (M-1, R3-3).
     - Own rows ``startup_mm`` and ``startup_cm_mm``: missed, up to 149 ms (6 of 10 and 4 of 10 samples at tt past 100 ms, CI run of a7f2c9d); listed
   * - R2-3
     - A fixed sink recovers a high summing-node CM in seconds after the electrode CM rises.
     - breaks a locked row
     - The servo output swings to either rail and the injectors conduct alike both ways (``doc/failures/servo_sink.rst``).
     - Own row ``startup_cm``: electrodes at 0 V through start-up, then a CM step to VDD/2: met, at most 37.5 ms at slow_hot (CI run of a7f2c9d). The kick leaves a DM offset near 0.2 V at tt (``signoff sim`` of the bench on the schematic before the DC servo, commit 960cbb3) that decays with the high-pass time constant; no row limits it yet.
   * - R2-4
     - Minimum-size servo sense gates have about 20 mV of offset, which moves the OTA input CM out of a thin headroom margin.
     - breaks a locked row
     - Sense gates are 8/8 um (about 1 mV sigma, run not recorded) since the servo supplies their leakage.
     - ``headroom`` at every corner. Own row ``settle_vsum_cm`` holds the summing-node CM of every mismatched sample within 20 mV of VDD/2, inside the smallest margin: missed at tt, -50.1 mV (7 of 10 samples, CI run of a7f2c9d); listed
   * - R2-5
     - The FVF inner loops and the servo loop have no margin figure, and an oscillating OTA can still show normal AC results.
     - breaks a stated requirement
     - Probe benches that break each loop inside its cell (``tools/inner_loop.py``).
     - Own rows ``fvf_pm``, ``fvf_cm_pm``, ``servo_dm_pm`` and ``servo_cm_pm`` at every corner: met, fvf 75 and 77 deg worst, servo_dm 67.7 deg at slow_cold_bcs, servo_cm 105 deg at slow_hot. Own rows ``fast_step_overshoot`` and ``fast_step_ripple`` (1 mV step with a 1 ns edge at 40 dB, steps of at most 5 ns for 200 us): met, overshoot 12.8 % at fast_hot and ripple 3.2 uV at tt (CI run of a7f2c9d)

Review of the DC servo
----------------------

The first build met every row on matched parts and failed on mismatched ones.
The summing-node DC was redesigned (``doc/summing_node.rst``), and each case of
that review has a row or a run. Results are figures of the schematic of
``pseudor`` with the drawn and extracted ``ota`` and ``bias``, from the CI run
of commit a7f2c9d unless they name another run.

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
     - Own rows ``settle_vod``, ``settle_tone`` and ``settle_vsum_cm`` (10 samples at tt): settle_vod missed, -335 to +549 mV (9 of 10 samples outside); settle_tone met, -0.31 dB worst; settle_vsum_cm missed in 7 of 10 (-50.1 mV); listed with ten attempts in ``doc/failures/dm_servo.rst``. Two samples run on to 10 s (scratch runs in ``doc/failures/dm_servo.rst``) still wandered by hundreds of millivolts.
   * - M-2
     - Matched at tt, a 300 mV differential electrode step during the tone left the output at a rail for more than 3 s.
     - breaks the main function after an electrode event
     - Two pairs with a 1:3000 W/L step drive the integrator with up to 40 pA once the output DM passes about 1 V (``doc/failures/dm_servo.rst``, attempts 3 and 7). Comparator-switched summing-node sinks and an integrator boost were tried in a scratch copy and not adopted (attempts 9 and 10).
     - Own row ``overload`` (at most 1 s, every corner): missed, 1.3 s at tt, slow_cold, slow_hot and slow_cold_bcs, the whole span after the step, and 0.24 s at fast_hot; listed
   * - R3-1
     - A two-terminal stack on the control node makes the loop first order, and the zero of its own capacitance sits at 4 to 37 Hz.
     - breaks a locked row
     - The integrator node ``y`` carries only the first stage, C_i and a gate. The proportional path is its own injector pair, not a capacitor. Every tail comes from the 100 nA reference.
     - Own row ``servo_dm_pm`` (at least 50 degrees at both settings, every corner): met, 67.7 deg at slow_cold_bcs. ``leak_vod`` and ``leak_tone`` with 0.3 pA from ``sump``: leak_vod missed at every corner (-683 mV at fast_hot after 3 s), leak_tone met (-0.28 dB worst); listed
   * - R3-2
     - At 40 dB the DM loop gain is 9.9 times lower, and a settled state at 2 us steps would take hours of CPU.
     - breaks the CI time aim
     - The gain pins switch the injector tails by the same factor. Settling runs step at up to 10 ms with a tight charge tolerance, and every operating point steps at 10 us instead of 2 us. A settled transient costs about eight minutes of one core (the ``settle`` row of ``doc/run_budget.rst``), so the 120 samples of ``cmrr`` still linearise the 20 ms state; a settled ``cmrr`` is listed in ``signoff/pending``.
     - The run's time, in the README and ``doc/run_budget.rst``: the local ``signoff run`` of 5b3cd77 took 28 minutes on 8 cores (207 core-minutes), against 58 minutes for the landing CI run of 4149177; the ``.ci/run`` of 8cbf594, with the model bench added, took 32 minutes (227 core-minutes). The settle rows run at tt only, listed
   * - R3-3
     - A mismatched power-up leaves tenths of a picocoulomb of DM that rails the outputs for longer than the 100 ms start-up limit, and a long overload winds the control node.
     - breaks a locked row on real parts
     - The integrator powers up at its balance point (replica ``yr``), so a matched part injects no DM while starting. The control node swings only inside the stage-2 range.
     - Own rows ``startup_mm`` and ``startup_cm_mm`` (10 samples at every corner): missed, 149.2 and 142.1 ms at fast_hot sample 6 (21 of 40 samples past 100 ms in each); listed

Review of the DC servo, second round
------------------------------------

The second build met every locked row on matched parts and missed ``cmrr``,
and a mismatched part did not hold its DC. The plan's summing-node DC was
rewritten around five laws (constants from the reference by exact ratios,
separate states for the injection and the damping, swing limits inside each
stage) and a fast-settle input ``fsettle``. The rewritten servo is built so far
as the behavioural deck ``model/servo_loop.cir`` (figures of the model,
``make servo-loop CORNER=all``, ``doc/summing_node.rst``) and as four
transistor attempts in a scratch copy, not adopted
(``doc/failures/dm_servo.rst``, attempts 11 to 14). ``pseudor`` is still the
second build, with window clamps and a twin of ``ka`` added (T-3, T-4). A row
figure that names no model or other run is from the CI run of commit a7f2c9d.
All are on the schematic of ``pseudor`` with the
extracted ``ota`` and ``bias``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - M-3
     - After 3 s all ten mismatched samples at tt sit hundreds of millivolts off, because every DM servo constant is a sub-picoamp tail cut by a W/L step in weak inversion.
     - breaks the plan's own rows
     - Every constant from the 100 nA reference by counts and series stacks of identical units. One-device runs (``make picoamp``, ``doc/picoamp_units.rst``) show those ratios at every corner. The DM current of each mismatched sample is measured with an ideal bench servo (``make dm-current``, ``doc/summing_node.rst``).
     - ``settle_vod`` at tt: missed, -335 to +549 mV after 3 s, 9 of 10 samples outside 20 mV; listed. ``servo_loop`` (model): normal-rate loops cross at 0.44 to 0.62 Hz with 68.7 to 69.5 degrees at both settings. The transistor servo is not built.
   * - M-4
     - After a 300 mV electrode step the integrator winds up and the output crosses from one rail to the other.
     - breaks the plan's own row
     - Swing limits inside each stage, and ``fsettle`` phase 1.
     - ``overload``: missed, 1.3 s at tt, slow_cold, slow_hot and slow_cold_bcs and 0.24 s at fast_hot; listed. ``overload_fs`` is not written, because ``fsettle`` is not in the IP yet (listed). ``servo_loop`` (model): recovery from a rail 2.3 to 3.4 s without ``fsettle`` and 0.8 to 1.3 ms with it.
   * - M-5
     - A plain DC solve of the whole preamplifier is no shortcut to the settled state.
     - cost
     - Settled states come from transients with ``fsettle``.
     - Not built. In attempt 11 the 20 ms state without ``fsettle`` was unsettled for the rebuilt servo too (output DM -0.35 V on a matched part at tt, scratch run).
   * - M-6
     - The in-band noise over 0.5 to 100 Hz at 60 dB is set by the shot noise of the gate current and of the currents that return it.
     - no locked row
     - A datasheet item with its cause.
     - ``doc/datasheet.rst``: 20.3 uVrms at tt and 64.9 uVrms at fast_hot (netlists of the CI run of 4155a6a, extracted OTA and bias).
   * - M-7
     - The CM loop's crossover follows the leakage, from 0.04 Hz at slow_cold to 36 Hz at fast_hot, through the stacks' conductance.
     - breaks the plan's own row
     - Current-source injectors of high output impedance, a flat-gain amplifier, and a crossover of at most 5 Hz at fast_hot.
     - ``servo_cm_pm``: met, 105 degrees at slow_hot; ``servo_cm_fc`` is not written until the injectors are rebuilt (listed). Scratch attempt 6 in ``doc/failures/cmrr_servo.rst``: 2.66 and 4.39 Hz with 75 and 82 degrees at tt, but ``cmrr`` fell to 35.8 dB from the 20 ms state. ``servo_loop`` (model): 0.84 to 2.44 Hz, 90 degrees.
   * - M-8
     - With C_p = 1 pF the slowest root is near 0.066 per second, and after 20 ms of fast settle the output DM dips by 38 mV.
     - breaks the plan's own rows
     - C_p = 0.2 pF and N = 1000.
     - ``servo_loop`` (model), C_p = 0.2 pF, 0.3 pA of DM current, 20 ms of ``fsettle``: 0.04 to 1.27 mV after release. ``settle_drift`` is not written (listed).
   * - R4-1
     - With C_p and K on one node the slow root tends to K/C_p, so no fast mode can settle the injection.
     - breaks the plan's own rows
     - Separate low-pass and integrator states, both sped up by ``fsettle``.
     - ``servo_loop`` (model), releases after 20 ms: at I_range/1.5 the peak is at most 5.4 mV and the drift 2.2 mV/s. At 0.9 I_range the peak is 448 to 881 mV, because the tanh injector keeps 0.19 of K there, which is why I_range must be at least 1.5 times the largest need.
   * - R4-2
     - A 300 mV step leaves about 3 pC per side, more than C_p and the injector can move in a second.
     - breaks the plan's own row
     - ``fsettle`` phase 1, a nanoamp path steered by the sign of the output DM outside the window.
     - ``servo_loop`` (model): rail recovery with ``fsettle`` 0.8 to 1.3 ms. In transistors the first window path limit-cycled (attempt 11). ``overload_fs`` is not written (listed).
   * - R4-3
     - A 2 pF C_p raises the noise at slow_hot to about 157 nV/rtHz.
     - breaks a locked row
     - C_p of 0.2 to 0.5 pF, and every summing-node capacitance budgeted.
     - ``noise60``: met, 136 nV/rtHz at slow_hot, with today's ``pseudor``, which has no C_p.
   * - R4-4
     - The CM servo's amplifier answers 50 Hz with a gain of several tens, so its mismatched stacks turn the electrode CM into DM.
     - breaks a locked row
     - Current-source injectors with a flat-gain amplifier (M-7).
     - ``cmrr``: missed, 21.2 dB at slow_cold sample 1, whose 20 ms state still has the output DM railed, and 51.6 dB at fast_hot sample 22 (4 of 120 samples under 55 dB); listed. The rows still linearise the 20 ms state (``cmrr_settled``, listed).
   * - R4-5
     - Without ``fsettle``, the mismatched start-up and overload runs would each need about 5 s of transient.
     - cost
     - Settled-state benches use ``fsettle``. The slow loop's own recovery is judged on ``servo_loop``. ``startup`` and ``overload`` keep their spans.
     - The CI run of 6421e58 took 93 minutes on 8 cores (559 core-minutes, ``doc/run_budget.rst``), with the benches of the longest runs named first. The benches added since, ``startup_dc`` and ``startup_long``, start matched parts and hold no settled state. ``make dm-current`` and ``make servo-loop`` are recorded make targets.
   * - T-1
     - At 40 dB the feedback capacitance is 9.911 Cf, about as large as C_p, so the proportional conductance C_p w_l exists only within a factor C_p/Cf_eff of w_l. A scan of the plan's loop polynomial over w_l and G_K finds a best damping of 0.21 with C_p = 0.2 pF (``make servo-loop``, figure dm40_unity_best_zeta, model) and 0.44 with 0.5 pF (a scratch scan of the same polynomial).
     - breaks the plan's own row (``servo_dm_pm`` at 40 dB)
     - The low-pass gain follows the gain code (1 at 60 dB, about 10 at 40 dB), while w_l does not.
     - ``servo_loop`` (model): 40 dB crossover 0.45 to 0.63 Hz with 69.4 to 69.5 degrees.
   * - T-2
     - At fast_hot a thick-oxide device with zero gate drive leaks about a picoamp and a thin-oxide switch nanoamps, and a 1 um wide device sits near zero gate drive at 1 pA. A switched picoamp tail cannot be cut by a series switch, and a picoamp node with 100 fF of gate settles in tens of milliseconds.
     - breaks the plan's own rows (fast settle, gain-code switching)
     - Switched tails mirror a diode of their own that is fed through a switch and pulled to vss, with long units. Picoamp mirror nodes carry small gates.
     - One-device runs, ``make picoamp`` (``doc/picoamp_units.rst``). Transistor attempts 12 and 13 in ``doc/failures/dm_servo.rst``.
   * - T-3
     - With the electrodes applied before the supply the summing nodes start near 0 V, and at slow_cold the outputs latch at VDD.
     - breaks a locked row (``startup``)
     - Window clamps (``doc/failures/cm_startup_cold.rst``).
     - ``startup_dc``, ``startup_dc_pins``: started with ``uic`` from 0 V, met (30.1 and 31.7 ms at slow_cold); since T-5 they start from the DC state.
   * - T-4
     - At slow_cold_bcs the integral pair's tail kicks ``ka`` by 5 mV at power-up, so a matched part's output DM runs to -0.8 V.
     - breaks a locked row (``function``)
     - A twin of ``ka`` (``doc/failures/dm_powerup_kick.rst``).
     - ``startup_cross``, ``startup_cross_tone``: met, 2.45 ms and -0.26 dB.
   * - T-5
     - Started from its own DC state with the supply at 0 V, a part at slow_cold latched with both outputs at VDD, under ngspice's default gmin.
     - breaks a locked row (``startup``)
     - The latch follows ngspice's default gmin of 1e-12 S; the DC-state benches set gmin to 1e-18 (``doc/failures/dc_state_latch.rst``).
     - ``startup_dc``, ``startup_dc_pins``: met, 2.75 and 2.8 ms at slow_cold (``.ci/run`` of bfc3a24); ``startup_dc_pins`` at the other corners 1.25 to 7.55 ms (``signoff sim``).
   * - T-6
     - At slow_cold the low window clamp carries the gate current, and the mismatch of its two sides rails fixed-seed sample 1.
     - breaks the main figure on real parts
     - None adopted after three attempts; two-element injector stacks moved sample 1 to 2.72 dB low but made the DC-state start too slow to simulate (``doc/failures/clamp_dm_current.rst``).
     - ``startup_gain_mm``: missed, sample 2 36.7 dB low and sample 1 28.3 dB low at 0.6 s (``.ci/run`` of bfc3a24); listed.

Changes to the architecture
---------------------------

The design departs from the plan in six places. Each was checked against the
cases above and is covered by the same benches.

* Folded FVF (DR-5).
* Current sources in strong inversion from two local reference diodes, and
  about 490 nA in each input branch at tt (493 nA in the ``.op`` of the schematic
  named in ``doc/gate_leakage.rst``), for flicker noise
  (``doc/failures/current_source_flicker.rst``).
* The local CMFB uses eight replica-biased MR elements per side, keepers, and
  0.1 pF across each MR string (``doc/failures/local_cmfb_latch.rst``,
  ``doc/failures/output_cm_loop.rst``).
* Every bench settles its operating point by a transient of 20 ms
  (``doc/failures/dc_convergence.rst``).
* ``pseudor`` holds window clamps on the summing nodes outside a window around
  VDD/2 (T-3), and the integral pair's reference gate sits on a twin of
  ``ka`` (T-4).
* The benches that start a part from its own DC state set ngspice's ``gmin``
  to 1e-18 (T-5); the others keep the default (listed).
