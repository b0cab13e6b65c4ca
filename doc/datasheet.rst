pitgain datasheet
=================

pitgain is a fully balanced capacitive-feedback preamplifier for ECG and EEG
electrodes on IHP SG13G2, built from ``sg13_lv`` and ``sg13_hv`` devices at
1.2 V. Two static pins select the closed-loop gain, 40 dB or 60 dB, set by the
ratio of ``cap_cmim`` capacitors. The OTA is the flipped-voltage-follower
(FVF) gm-enhanced two-stage OTA of *An FVF-Based Gm-Enhanced Fully Balanced
Preamplifier* (Faraji Baghtash and Kargar, Section 2.2 and Fig. 3), moved from
0.6 V and a 2.5 nA bias in 180 nm to 1.2 V and a 100 nA reference.

Every figure in these notes says which run made it and whether it comes from
the model, the schematic or the extracted layout. Unless stated otherwise a
figure is from the ``signoff run signoff/pitgain.toml`` that ``.ci/run`` made
on a clean clone of commit 8cbf594, in which ``ota`` and ``bias`` ran as extracted layout and ``capin``,
``pseudor`` and ``cmfb`` as schematics with estimated wire loads. We write this
as "run 8cbf594, OTA and bias extracted, rest schematic".

Block diagram
-------------

Feedback runs from ``outn`` to ``sump`` and from ``outp`` to ``sumn``, so
``outp - outn = +G (inp - inn)``.

::

     inp --10k--+   g1 g0                                    +--> outp, 5 pF (ADC)
                |     |                                      |
                v     v                                      |
             +--------------+  sump   +------------------+   |
             |    capin     |-------->|       ota        |---+
             | Ca, Cb0, Cb1 |  sumn   | folded FVF, R_X  |
             | Cf, switches |-------->| local CMFB (MR)  |---+--> outn, 5 pF (ADC)
             +--------------+    ^    | stage 2, Cc      |   |
                ^        ^       |    +------------------+   |
     inn --10k--+        |   +---+-----+    ^         ^      |
                         +---| pseudor |    | bias    | vcmfb
                 outp/outn   | DM and  |  +-+------+  +-----+----+
                             | CM servo|<-|  bias  |->|   cmfb   |<-- outp/outn
                             +---------+  | mirrors|  +----------+
                               ^ vcm      | VDD/2  |
                               +----------| ref    |<-- ibias, 100 nA
                                          +--------+

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - block
     - file
     - contents
   * - ``ota``
     - ``circuit/ota.spice``
     - folded FVF input stage with R_X between the X nodes, local CMFB through the MR strings, plain second stage, Miller Cc of 0.5 pF; drawn
   * - ``bias``
     - ``circuit/bias.spice``
     - mirrors from the 100 nA reference to ``vbn``, ``vbp`` and ``vbnc``, and ``vcm`` at VDD/2; drawn
   * - ``capin``
     - ``circuit/capin.spice``
     - ``cap_cmim`` input array and Cf, gain switches and the pin inverters
   * - ``pseudor``
     - ``circuit/pseudor.spice``
     - differential DC servo with integral action, common-mode leakage servo of the summing nodes, pseudo-resistor stacks across Cf
   * - ``cmfb``
     - ``circuit/cmfb.spice``
     - output CM sense (stacks and ``cap_cmim``) and error amplifier into the second stage
   * - ``pitgain``
     - ``circuit/pitgain.spice``
     - top level with estimated wire loads

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - takes or gives
   * - ``inp``, ``inn``
     - input
     - differential electrode signal through 10 kOhm per side, common mode at VDD/2; each pin faces about 20 pF of input array
   * - ``outp``, ``outn``
     - output
     - differential output into 5 pF per side (the ADC's sampling load), common mode at VDD/2, 0.8 Vpp differential for the 60 dB tone of the ``function`` row
   * - ``ibias``
     - input
     - 100 nA sourced into the pin, which is the gate and drain of the NMOS reference diode in ``bias``
   * - ``g0``, ``g1``
     - input
     - static gain code at CMOS levels; a high pin moves its capacitor segment to the input side
   * - ``vdd``
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - ``vss``
     - ground
     - 0 V, substrate

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - nominal
     - max
     - unit
   * - supply ``vdd``
     - 1.08
     - 1.20
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - reference current into ``ibias``
     -
     - 100
     -
     - nA
   * - source resistance, per side
     -
     - 10
     -
     - kOhm
   * - load capacitance, per side
     -
     - 5
     -
     - pF

Every row without a corner list is judged at five corners. Four move
process, supply, temperature and the passives together, and the fifth,
``slow_cold_bcs``, puts fast passives against slow transistors at -20 C and
1.08 V, where the DM servo's tails are smallest. The other crossings of these
ranges were run once on each block's shortest testbench, outside CI
(``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD (V)
     - temperature (C)
     - res, cap, hbt
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - fast_hot
     - ff
     - 1.32
     - 85
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08
     - -20
     - bcs, bcs, wcs

Gain codes
----------

Every capacitor stays on its summing node in every code. A gain pin only moves
the bottom plate of its segment between the electrode and the opposite output,
so no switch touches a summing node. The sizes in ``circuit/capin.spice`` give,
at 1.5 fF/um^2 and 0.04 fF/um of perimeter:

* Cf = 20.016 fF (3.6 x 3.6 um),
* Cb0 = 59.453 fF (6.07 x 6.42 um), Cb1 = 118.907 fF (two of them),
* Ca = 19837.65 fF (16 of 28.5 x 28.895 um).

The ratio is C_in/C_fb, where C_in is Ca plus the segments whose pin is high
and C_fb is Cf plus the others. The loop's feedback factor is close to
1/(1 + C_in/C_fb), since the summing-node parasitics are small against C_T.

.. list-table::
   :header-rows: 1

   * - g1 g0
     - C_in (fF)
     - C_fb (fF)
     - C_in / C_fb
     - gain (dB)
     - specified
   * - 0 0
     - 19837.6
     - 198.4
     - 100.0
     - 40.00
     - yes
   * - 0 1
     - 19897.1
     - 138.9
     - 143.2
     - 43.12
     - no
   * - 1 0
     - 19956.6
     - 79.5
     - 251.1
     - 48.00
     - no
   * - 1 1
     - 20016.0
     - 20.0
     - 1000.0
     - 60.00
     - yes

These are nominal ratios computed from the sizes, not simulated. At cap_wcs and cap_bcs only the area term moves, so
the ratios shift by 0.23 % at most. The gain rows are errors against 40.00 dB
and 60.00 dB. Codes 01 and 10 are measured by no transistor bench of the run; the
fitted model's gain, bandwidth and high-pass corner of all four codes are in
``doc/model.rst`` (``make codes``). The pins also
switch the tails of the DC servo in ``pseudor`` (``g0`` low adds three tail
units, ``g1`` low adds six), because the loop gain of the servo falls with the
feedback capacitance, and its crossover then stays near its 60 dB place.

Results
-------

The table below is generated. The column "from" says where each figure came
from: "model" for the Verilog-A model and its bench, otherwise the netlist
that the benches simulated. signoff's ``values.csv`` says ``schematic``
whenever any block is a schematic, so the generator names the extracted
blocks. The table of areas further down has its own sub-command, which needs
the klayout module. To regenerate both after a run::

    python3 tools/datasheet_table.py build/signoff/pitgain --commit HASH
    $PYTHON_EXE tools/datasheet_table.py areas

.. datasheet-table begin

This table is written by ``tools/datasheet_table.py`` from the ``signoff run signoff/pitgain.toml`` of commit
4155a6a (verdict OPEN). Min and max are taken over every corner and mismatch
sample. Typ is the tt figure, or for a row judged on mismatch samples alone the lower
median of its tt samples. A row that is listed in ``signoff/pending`` is open, with its
reason in the notes below the table.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 9 9 9 7 12 14

   * - row
     - measured as
     - limit
     - min
     - typ (tt)
     - max
     - unit
     - status
     - from
   * - ``gain40``
     - closed-loop gain at 40 Hz against the capacitor ratio 100 (40 dB setting), extracted OTA
     - at least -0.5, at most 0.5
     - -0.02752
     - -0.00571
     - 0.00667
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``gain60``
     - closed-loop gain at 40 Hz against the capacitor ratio 1000 (60 dB setting), extracted OTA
     - at least -0.5, at most 0.5
     - -0.17821
     - -0.08631
     - -0.07188
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``bw60``
     - upper -3 dB frequency at the 60 dB setting, extracted
     - at least 2000
     - 2495.0
     - 3245.09
     - 4271.33
     - Hz
     - met
     - OTA and bias extracted, rest schematic
   * - ``highpass``
     - lower -3 dB frequency at the 60 dB setting, set by the pseudo-resistors and Cf
     - at most 1
     - 0.55278
     - 0.55278
     - 0.55278
     - Hz
     - met
     - OTA and bias extracted, rest schematic
   * - ``pm40``
     - phase margin of the differential loop at the 40 dB setting, extracted
     - at least 50
     - 55.167
     - 62.3702
     - 69.0579
     - deg
     - met
     - OTA and bias extracted, rest schematic
   * - ``cm_pm``
     - phase margin of the output common-mode feedback loop
     - at least 50
     - 67.8823
     - 75.2495
     - 78.418
     - deg
     - met
     - OTA and bias extracted, rest schematic
   * - ``noise60``
     - input-referred noise at 1 kHz at the 60 dB setting, source resistors included, .noise on the extracted netlist
     - at most 150
     - 103.371
     - 113.546
     - 136.165
     - nV/rtHz
     - met
     - OTA and bias extracted, rest schematic
   * - ``cmrr``
     - CMRR at 50 Hz untrimmed, worst gain setting, every sample of a fixed-seed mismatch run with capacitor mismatch
     - at least 55
     - 21.2071
     - 70.3691 (median of 30 samples)
     - 97.8488
     - dB
     - open, missed [#open-cmrr]_
     - OTA and bias extracted, rest schematic
   * - ``cmrr_stretch``
     - CMRR under mismatch, stretch
     - at least 70
     - 21.2071
     - 70.3691 (median of 30 samples)
     - 97.8488
     - dB
     - stretch, missed
     - OTA and bias extracted, rest schematic
   * - ``supply``
     - idle supply current from a transient, the 100 nA bias reference included
     - at most 4
     - 3.67587
     - 3.67587
     - 3.67587
     - uA
     - met
     - OTA and bias extracted, rest schematic
   * - ``a0_stretch``
     - OTA open-loop DC gain, stretch
     - at least 110
     - 96.6
     - 96.6
     - 96.6
     - dB
     - stretch, missed
     - OTA and bias extracted, rest schematic
   * - ``headroom``
     - input-CM window of the FVF stage around VDD/2: the smaller of the distances by which the OTA input CM can move down and up from VDD/2 before the OTA gain at 10 Hz falls 1 dB
     - at least 0
     - 40.0
     - 190.0
     - 200.0
     - mV
     - met
     - OTA and bias extracted, rest schematic
   * - ``function_tt``
     - whole circuit in transient: 40 Hz tone at the 60 dB setting, 0.8 Vpp differential out, gain against the capacitor ratio
     - at least -0.5, at most 0.5
     - -0.298448
     - -0.298448
     - -0.298448
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``function``
     - whole circuit in transient at every corner, as function_tt
     - at least -0.5, at most 0.5
     - -0.367285
     - -0.298448
     - -0.175669
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``output_cm``
     - output common mode against VDD/2 during the function run
     - at least -50, at most 50
     - -4.80167
     - 6.90955
     - 17.6039
     - mV
     - met
     - OTA and bias extracted, rest schematic
   * - ``startup``
     - from a supply ramp out of 0 V with the 40 Hz tone on: time until the output CM stays within 20 mV of VDD/2 and the tone's differential amplitude within 1 dB of its final value
     - at most 100
     - 0.975
     - 0.975
     - 2.675
     - ms
     - met
     - OTA and bias extracted, rest schematic
   * - ``model``
     - Verilog-A model against the extracted transistors: magnitude of the difference in 60 dB gain at 40 Hz
     - at most 0.2
     - 0.00023
     - 0.04662
     - 0.04662
     - dB
     - met
     - model
   * - ``fhp60_all``
     - lower -3 dB frequency at the 60 dB setting at every corner, so the 40 Hz gain keeps its margin where the pseudo-resistors are weakest
     - at most 5
     - 0.234123
     - 0.55278
     - 2.31935
     - Hz
     - met
     - OTA and bias extracted, rest schematic
   * - ``fvf_pm``
     - phase margin of the inner FVF loop of the input stage, broken between its drain node and the shunt and mirror gates, differential excitation
     - at least 50
     - 75.2407
     - 89.57
     - 97.0864
     - deg
     - met
     - OTA and bias extracted, rest schematic
   * - ``fvf_cm_pm``
     - phase margin of the inner FVF loop, common-mode excitation
     - at least 50
     - 76.814
     - 77.6788
     - 78.8636
     - deg
     - met
     - OTA and bias extracted, rest schematic
   * - ``servo_dm_pm``
     - phase margin of the differential DC servo, broken at its attenuator input inside pseudor, worse of the 60 dB and 40 dB settings
     - at least 50
     - 67.697
     - 83.802
     - 84.1048
     - deg
     - met
     - OTA and bias extracted, rest schematic
   * - ``servo_cm_pm``
     - phase margin of the summing-node common-mode leakage servo, broken at its amplifier output, worse of the two settings
     - at least 50
     - 104.601
     - 113.464
     - 122.707
     - deg
     - met
     - OTA and bias extracted, rest schematic
   * - ``startup_cm``
     - 20 ms after power-up with the electrodes at 0 V, an electrode CM step to VDD/2 kicks the summing nodes up by about 0.6 V: time until the output CM stays within 20 mV of VDD/2 and the tone within 1 dB, as the startup row
     - at most 100
     - 0.0
     - 0.0
     - 37.5
     - ms
     - met
     - OTA and bias extracted, rest schematic
   * - ``settle_vod``
     - output DM of a mismatched part after 3 s of settling without the tone, 60 dB
     - at least -20, at most 20
     - -334.874
     - 67.5936 (median of 10 samples)
     - 548.819
     - mV
     - open, missed [#open-settle_vod]_
     - OTA and bias extracted, rest schematic
   * - ``settle_tone``
     - 40 Hz tone at 60 dB on the settled mismatched part, against the capacitor ratio
     - at least -0.5, at most 0.5
     - -0.313775
     - -0.0814926 (median of 10 samples)
     - 0.129525
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``settle_vsum_cm``
     - summing-node CM against VDD/2 on the settled mismatched part, inside the smallest headroom margin
     - at least -20, at most 20
     - -50.1033
     - -26.7548 (median of 10 samples)
     - -2.02909
     - mV
     - open, missed [#open-settle_vsum_cm]_
     - OTA and bias extracted, rest schematic
   * - ``leak_vod``
     - output DM after 3 s of settling with a 0.3 pA bench current drawn from sump alone, 60 dB
     - at least -20, at most 20
     - -682.817
     - 84.776
     - 424.909
     - mV
     - open, missed [#open-leak_vod]_
     - OTA and bias extracted, rest schematic
   * - ``leak_tone``
     - 40 Hz tone at 60 dB with the 0.3 pA bench current, against the capacitor ratio
     - at least -0.5, at most 0.5
     - -0.281743
     - -0.0144199
     - 0.0730005
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``overload``
     - 300 mV differential electrode step during the 60 dB tone: time until the tone stays within 1 dB of its amplitude before the step
     - at most 1
     - 0.2375
     - 1.3
     - 1.3
     - s
     - open, missed [#open-overload]_
     - OTA and bias extracted, rest schematic
   * - ``startup_mm``
     - the startup row under fixed-seed mismatch
     - at most 100
     - 0.875
     - 125.0 (median of 10 samples)
     - 149.225
     - ms
     - open, missed [#open-startup_mm]_
     - OTA and bias extracted, rest schematic
   * - ``startup_cm_mm``
     - the startup_cm row under fixed-seed mismatch
     - at most 100
     - 25.0
     - 62.5 (median of 10 samples)
     - 142.125
     - ms
     - open, missed [#open-startup_cm_mm]_
     - OTA and bias extracted, rest schematic
   * - ``startup_dc``
     - the startup row from the DC state with the supply at 0 V and the bench current, electrode CM, tone and gain pins applied, judged over 0.4 s
     - at most 100
     - 30.1
     - none at tt
     - 30.1
     - ms
     - met
     - OTA and bias extracted, rest schematic
   * - ``startup_dc_pins``
     - as startup_dc, with the gain pins rising with the supply
     - at most 100
     - 31.65
     - none at tt
     - 31.65
     - ms
     - met
     - OTA and bias extracted, rest schematic
   * - ``startup_cross``
     - the startup row judged over a 1 s run at femtoamp charge tolerance
     - at most 100
     - 2.45
     - none at tt
     - 2.45
     - ms
     - met
     - OTA and bias extracted, rest schematic
   * - ``startup_cross_tone``
     - 40 Hz tone at 60 dB against the capacitor ratio, worst five-period window from 100 ms to 1 s of the same run, offset left out
     - at least -0.5, at most 0.5
     - -0.256469
     - none at tt
     - -0.256469
     - dB
     - met
     - OTA and bias extracted, rest schematic
   * - ``fast_step_overshoot``
     - 1 mV differential electrode step with a 1 ns edge at 40 dB: overshoot of the output DM
     - at most 25
     - 0.941814
     - 5.74746
     - 12.7537
     - \%
     - met
     - OTA and bias extracted, rest schematic
   * - ``fast_step_ripple``
     - peak-to-peak output DM over the last 20 us of the fast-step run, so an oscillation shows
     - at most 1
     - 0.00045
     - 0.0032
     - 0.0032
     - mV
     - met
     - OTA and bias extracted, rest schematic
   * - ``model_fhp60``
     - the fitted model's lower -3 dB frequency at the 60 dB setting, in the gain bench's fixture
     - at most 1
     - 0.553718
     - 0.553718
     - 0.553718
     - Hz
     - met
     - model

.. [#open-cmrr] ``signoff/pending``: worst 21.2 dB at slow_cold sample 1, whose 20 ms state still has the output DM at +1.03 V and the summing nodes at 0.74 V (a scratch rerun of that deck; the startup_mm run of the same seed settles at 62.5 ms), then 51.6 dB at fast_hot sample 22; 4 of 120 samples under 55 dB (CI run of a7f2c9d, four AC answers from the 20 ms state); the common-mode servo answers a 50 Hz electrode CM through mismatched injectors, five recorded attempts in doc/failures/cmrr_servo.rst

.. [#open-settle_vod] ``signoff/pending``: -335 to +549 mV at tt after 3 s, 9 of 10 samples outside 20 mV (CI run of a7f2c9d): mismatched parts keep wandering by hundreds of millivolts for 10 s, with and without the large-signal path; ten recorded attempts in doc/failures/dm_servo.rst

.. [#open-settle_vsum_cm] ``signoff/pending``: -50.1 mV at tt sample 7 against 20 mV, 7 of 10 samples outside, all ten under VDD/2 (CI run of a7f2c9d): the common-mode servo's low gain, which keeps its 50 Hz answer small, leaves tens of millivolts at DC

.. [#open-leak_vod] ``signoff/pending``: 425 mV at slow_cold, 352 mV at slow_cold_bcs, -683 mV at fast_hot, 85 mV at tt and 138 mV at slow_hot after 3 s with 0.3 pA drawn from sump (CI run of a7f2c9d): the integral pair's range is smallest at slow_cold, and the output DM wanders for seconds (doc/failures/dm_servo.rst)

.. [#open-overload] ``signoff/pending``: 1.3 s at tt, slow_cold, slow_hot and slow_cold_bcs, the whole span after the step, against 1 s, and 0.24 s at fast_hot (CI run of a7f2c9d); the large-signal path slews the integrator at about 0.6 V/s and the loop rings after it (doc/failures/dm_servo.rst, attempts 3, 7, 9 and 10)

.. [#open-startup_mm] ``signoff/pending``: 149.2 ms at fast_hot sample 6, in a 150 ms run; 21 of 40 samples over the four corners past 100 ms (tt 6, slow_cold 7, slow_hot 7, fast_hot 1; CI run of a7f2c9d): the power-up DM charge of a mismatched part rails the output until the large-signal path and the integral pair remove it (doc/failures/dm_servo.rst)

.. [#open-startup_cm_mm] ``signoff/pending``: 142.1 ms at fast_hot sample 6; 21 of 40 samples over the four corners past 100 ms (tt 4, slow_cold 8, slow_hot 8, fast_hot 1; CI run of a7f2c9d), for the same reason as startup_mm

.. datasheet-table end

The stretch rows gate nothing. Rows marked open are listed in
``signoff/pending`` and the note under the table gives the reason; the
failure notes in ``doc/failures/`` hold the attempts.

The ``startup_cm`` row steps the electrode CM 20 ms after power-up. The
window clamps of ``pseudor`` hold the summing nodes near their rest point
while the electrodes sit at 0 V, so a longer wait changes the step little. In
a scratch transient at slow_cold and 60 dB (OTA and bias extracted, rest
schematic, the ``startup_cm`` fixture with the step moved to 1.5 s) the
summing nodes rested at 0.41 V, the step took them to 0.89 V and the high
clamp brought them back to 0.74 V within 50 ms. The 60 dB tone was 0.84 dB low
in the five-period window that began at the step and within 0.4 dB from 50 ms
after it.

The ``startup`` row ramps the supply with the electrodes applied at the same
moment, so Ca lifts the summing nodes to about VDD/2. The ``startup_dc`` and
``startup_dc_pins`` rows start a part whose electrodes were applied long
before its supply, from its own DC state with the supply at 0 V (ngspice's
operating point at t = 0, no ``uic``): the summing nodes then sit at about
0.5 V and the outputs near 0.4 V, fed from the electrodes through the
unpowered switches. ``startup_dc`` has the bench current and gain pins applied
as well; ``startup_dc_pins`` lets both rise with the supply. Both benches set
``gmin`` to 1e-18. With ngspice's default of 1e-12 S the simulated CMFB inputs
fall to 0 V at slow_cold and the part latches with both outputs at VDD; at
1e-15 and 1e-18 they hold (``doc/failures/dc_state_latch.rst``). The other
benches still run at the default ``gmin`` (listed). Both rows run at slow_cold
alone, where each 0.4 s run at femtoamp charge tolerance takes about half an
hour. The table above still gives their figures from the start with ``uic``
(run 4155a6a); from the DC state they gave 2.75 and 2.8 ms at slow_cold in the
``.ci/run`` of commit bfc3a24, where the new row ``startup_gain_mm`` was
missed (listed). Run once by ``signoff sim`` at the other corners on the same circuits,
``startup_dc_pins`` gave 1.25 ms at tt, 7.55 ms at slow_hot, 4.1 ms at
fast_hot and 2.5 ms at slow_cold_bcs.

Fixed-seed mismatch sample 1 fails at slow_cold: 0.6 s after power-up its
output is on a rail and its 60 dB tone 28.3 dB low, and sample 2 likewise
(``startup_gain_mm``, listed). At slow_cold the low window clamp carries the
input gates' current, and the difference between the two sides' clamps is a
DM current that the DM servo does not return there
(``doc/failures/clamp_dm_current.rst``).

Noise
-----

The ``noise`` bench runs ``.noise`` on the whole preamplifier at 60 dB with the
10 kOhm source resistors, from the 20 ms operating point, and refers the
output noise to the electrode input. The 1 kHz spot figure is the row
``noise60`` above. The same bench prints the 10 Hz spot figure, which no row
judges. In run 4155a6a (OTA and bias extracted, rest schematic) it was:

.. list-table::
   :header-rows: 1

   * - corner
     - at 1 kHz (nV/rtHz)
     - at 10 Hz (nV/rtHz)
   * - tt
     - 113.5
     - 1539
   * - slow_cold
     - 113.0
     - 899
   * - slow_hot
     - 136.2
     - 1815
   * - fast_hot
     - 123.8
     - 4404
   * - slow_cold_bcs
     - 103.4
     - 910

The spot noise rises by more than a decade from 1 kHz to 10 Hz at every
corner. The input stage's flicker noise and the shot noise of the gate
leakage that the servos return to the summing nodes both rise at low
frequency, and the gate leakage is largest at fast_hot
(``doc/gate_leakage.rst``). The run does not split the 10 Hz figure into its
contributions, but the model's fit (``doc/model.rst``) finds the spectrum
below about 30 Hz falling as 1/f in density, the shape of a white current
into the summing nodes, rather than the OTA's own 1/f noise. The integrated noise in the ECG and EEG bands comes mostly from
the low end of the spectrum, so it must be integrated from a measured
spectrum, never scaled from the 1 kHz figure.

Integrated input-referred noise, 60 dB:

``tools/plot_datasheet.py`` (``make datasheet-plots``) runs ``.noise`` from
0.1 Hz to 10 kHz on the netlists of run 4155a6a (OTA and bias extracted, rest
schematic) and integrates it:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.5 to 100 Hz (uVrms)
     - 0.5 to 40 Hz (uVrms)
   * - tt
     - 20.27
     - 20.08
   * - slow_cold
     - 10.39
     - 10.10
   * - slow_hot
     - 24.36
     - 24.13
   * - fast_hot
     - 64.89
     - 64.64
   * - slow_cold_bcs
     - 12.11
     - 11.89

Both bands are set by their low end. The 0.5 Hz edge lies near or below the
high-pass corner (0.23 to 2.3 Hz over the corners, run 4155a6a), where the input-referred
density passes 10 uV/rtHz, so the two bands differ by about 1 %. The model
fitted at tt gives 19.98 and 19.79 uVrms (``make spectrum``).

The noise efficiency factor is taken from the measured integrated noise
v_ni,rms over the band BW and the measured supply current I_tot (row
``supply``, which includes the 100 nA reference):

    NEF = v_ni,rms * sqrt(2 I_tot / (pi * U_T * 4kT * BW))

At tt, with 20.27 uVrms over 0.5 to 100 Hz and 3.676 uA, NEF = 150.1 (same
run and generator). The servo's current noise, not the OTA, sets the noise in
this band, so the NEF says little about the OTA itself.

Behavioural model
-----------------

``model/pitgain.va`` is a Verilog-A view of pitgain with the same pins, which
OpenVAF compiles (``make model``). It holds a two-pole OTA with a tanh swing
limit, the capacitor network of each gain code, the DC servo as a first-order
high-pass at f_hp, the summing-node CM held at VDD/2, noise as a white floor
with a 1/f corner at the OTA input plus a white current at each summing node,
and a constant supply current. ``doc/model.rst`` gives its equations, the fit
and the records that use it (``make codes``, ``make spectrum``,
``make linearity``).

The ``model`` bench fits the parameters from block runs at each corner (the
OTA bench, ``capin`` alone, the DM servo's loop, the noise and supply benches),
runs ``benches/gain.sp`` and ``benches/noise.sp`` on the transistors and on
the model, and prints the difference in 60 dB gain at 40 Hz. That is the row
``model`` in the table above. The row ``model_fhp60`` holds the model's own
high-pass corner to the ``highpass`` limit, so a servo fault that moves the
transistors also shows in the model.

Changes from the reference OTA
------------------------------

The reference OTA (Section 2.2 and Fig. 3 of the paper) runs every transistor
in subthreshold at 0.6 V from a 2.5 nA bias (Section 3, Table I), with an
unfolded FVF, single-transistor MR1 and MR2 for its local CMFB (Section 2.4)
and a 1 pF Miller capacitor set for the 60 dB loop. pitgain keeps the structure (the FVF current
conveyor with the gain stage inside it, an uncascoded second stage, local CMFB
through MOS resistors and Miller compensation) and changes the following.

* **Bias level.** The reference current is 100 nA and the whole preamplifier
  draws the ``supply`` row's current, so that gate and junction leakage at
  85 C does not set the bias.
* **Folded FVF.** The shunt is a PMOS from ``vdd`` to X and the input device's
  drain current comes from a PMOS source. The plain NMOS FVF fails the upper
  bound of its input window at fast_hot: VDD/2 is 0.66 V there while the kit's
  NMOS needs only about 0.11 V of VGS at 150 nA (one-device ``.op`` run), so
  the input device would see a negative VDS (DR-5,
  ``doc/failures/fvf_upper_bound.rst``). Folded, the input device keeps
  0.17 V of VDS at slow_cold and 0.4 V at fast_hot on the schematic.
* **R_X.** Two 30 kOhm ``rppd`` resistors between the two X nodes, with a 1:2
  signal mirror, set the first-stage Gm near 1/R_X, so GBW is set by R_X and
  Cc = 0.5 pF. The unloaded FVF Gm would put GBW at 29 to 48 MHz, and the
  40 dB loop would cross close to the second pole with about 42 degrees of
  margin at slow_cold (DR-4, a hand calculation in the design review).
* **Compensation for 40 dB.** The reference compensates for its 60 dB loop.
  pitgain must be stable at its lowest gain, whose loop has ten times the
  bandwidth, so Cc and R_X are set for 40 dB (row ``pm40``).
* **Strong-inversion current sources.** The sources that carry signal run at a
  gm/ID of 8 to 11 at tt with 40 to 90 um^2 of gate each, fed from two local
  reference diodes whose noise is common mode. Each input branch is sized for
  450 nA and carries 493 nA at tt (the ``.op`` named in ``doc/gate_leakage.rst``),
  and each input device has 200 um^2 of gate. Built from the small bias
  units in moderate inversion, the OTA alone gave 346 nV/rtHz at 1 kHz in a
  ``.noise`` run of its schematic at tt, nearly all flicker of the current
  sources
  (``doc/failures/current_source_flicker.rst``).
* **Replica-biased MR strings.** Each side of the local CMFB is a string of
  eight PMOS elements whose common gate ``vbmr`` comes from a replica of the
  first-stage load, so each element sees the replica's gate drive at zero
  current. With two elements per side the elements saturated on the gate
  leakage of the loads and the loop settled in a wrong state at slow_cold.
  A diode-connected keeper from ``cmx`` to each output pulls ``cmx`` down if
  the outputs fall far below it (``doc/failures/local_cmfb_latch.rst``).
  A 0.1 pF ``cap_cmim`` across each string removed a second pole near 10 kHz
  from the output CM loop, which oscillated without it
  (``doc/failures/output_cm_loop.rst``).
* **Output CMFB.** A separate ``cmfb`` block senses the output CM through
  back-to-back stacks and ``cap_cmim``, compares it with an identical network
  from ``vcm``, and drives the second-stage sinks. The identical reference
  network cancels the gate-leakage drop of the sense stacks (DR-7).
* **DC servo.** The reference feeds its OTA through capacitors alone. The
  thin-oxide input gates of pitgain draw 0.5 to 5.5 pA each over the corners
  (one-device ``.op`` runs, ``doc/gate_leakage.rst``), and a pseudo-resistor that carries a current I
  has only n U_T / I of resistance, so no passive path across Cf can carry
  the leakage and keep the 60 dB high-pass corner below 1 Hz (DR-1). Any DM
  current at the summing nodes needs a DC path as well, because the stacks
  pass only about a femtoamp, and every mismatched sample of the first build
  railed within a second (M-1, schematic runs). ``pseudor`` therefore holds a common-mode
  leakage servo and a differential servo with integral action built from
  thick-oxide ``sg13_hv`` devices, whose gates draw no tunnelling current
  (``doc/summing_node.rst``). Window clamps hold the summing nodes near VDD/2
  where the stacks of the common-mode servo carry only picoamps, at slow_cold
  (``doc/failures/cm_startup_cold.rst``), and the integral pair's reference
  gate sits on a twin of its integrating input, so a matched part starts with
  no DM injection (``doc/failures/dm_powerup_kick.rst``).

What was not done
-----------------

* The common-mode servo is not referenced to the electrode CM through matched
  capacitors. That is the next step for the ``cmrr`` row, which stays open
  after five recorded attempts (``doc/failures/cmrr_servo.rst``).
* The integrator of the DM servo has no degenerated input stage, so its slew
  is still set by its small-signal tail, and attempt 9 found the loop
  slew-limited inside the signal window (``doc/failures/dm_servo.rst``). The
  wander of mismatched parts over 10 s was not traced either to the loop or
  to ngspice's charge control at the picoamp nodes.
* A capacitor from the servo's control node to the summing node as the
  proportional path, as first planned, was dropped. Its dummy on the other
  side held more charge at power-up than the live one, so even a matched part
  railed (attempt 1). The proportional path is a second injector pair.
* Comparator-switched summing-node sinks and a switched integrator boost were
  tried in a scratch copy and not adopted. The loop stayed slew-limited inside
  the window, and the switched boost stopped the transient with "timestep too
  small" (attempts 9 and 10).
* Matched sources that returned the servo pairs' common-mode sink to the
  summing nodes were removed, because they stopped the start-up transient at
  slow_cold (attempt 8).
* The ``cmrr`` row linearises the 20 ms state, not a settled one, because a
  settled transient of a mismatched part costs about eight core-minutes and
  still wanders at 10 s. The settle rows run at tt only, to keep the CI run
  near its time aim (``signoff/pending``). They are missed at slow_cold as
  well as unmeasured. ``signoff sim`` of ``settle`` with three fixed-seed
  samples there gave an output DM of -73.8 to +20.0 mV and a summing-node CM
  145 to 168 mV under VDD/2. In the ``startup`` bench run for 0.6 s with the
  same three samples, two ended with the output DM at -0.89 and -1.00 V
  (``outp`` on its rail) and the 60 dB tone 7.3 and 29.8 dB low. Both runs
  used the circuits of commit 480a97c, OTA and bias extracted, rest schematic.
* ``capin``, ``pseudor`` and ``cmfb`` are not drawn. They are simulated on
  their schematics with estimated wire loads, and their areas below are
  estimates.
* The stretch rows (open-loop DC gain of 110 dB at tt, CMRR of 70 dB under
  mismatch) are missed, and no attempt to meet them is recorded.
* There is no chopper-stabilised variant.

Area
----

``ota`` and ``bias`` are measured on the GDS that ``make gds`` writes, which
is the GDS of run 8cbf594. The other blocks are not drawn, and their figure is
the sum of their device areas.

.. datasheet-areas begin

This table is written by ``tools/datasheet_table.py areas`` from ``build/gds/ota.gds``, ``build/gds/bias.gds``
and the subcircuits in ``circuit/``. Device area is the sum of W x L over every MOS,
cap_cmim and rppd of the block. For the blocks that are not drawn it is the estimate, and a
lower bound, since spacing, wells, ties and wiring are not counted.

.. list-table::
   :header-rows: 1

   * - block
     - drawn (um x um)
     - drawn area (um^2)
     - MOS (um^2)
     - cap_cmim (um^2)
     - rppd (um^2)
     - device area (um^2)
     - drawn / device
   * - ``ota``
     - 401.1 x 213.8
     - 85744
     - 3397
     - 794
     - 60
     - 4250
     - 20.2
   * - ``bias``
     - 143.7 x 28.6
     - 4115
     - 102
     - 0
     - 0
     - 102
     - 40.3
   * - ``capin``
     - not drawn
     - 26619 (estimate)
     - 7
     - 26612
     - 0
     - 26619
     -
   * - ``pseudor``
     - not drawn
     - 35429 (estimate)
     - 3224
     - 32205
     - 0
     - 35429
     -
   * - ``cmfb``
     - not drawn
     - 419 (estimate)
     - 92
     - 326
     - 0
     - 419
     -

Drawn plus estimated area: 152325 um^2 (0.152 mm^2), without the space between the blocks.

.. datasheet-areas end

The drawn blocks take 20 to 40 times their device area, because every group
sits in its own ring of ties and the wiring is drawn by hand. The estimates of
the undrawn blocks are therefore lower bounds. The ``capin`` and ``pseudor``
estimates are nearly all ``cap_cmim`` (the 20 pF input array per side and the
four 10 pF integrator capacitors).

Plots
-----

.. image:: layout_core.png

``ota`` and ``bias`` as drawn by ``layout/pitgain_core.py``.

.. image:: datasheet_gain.png

Closed-loop gain against frequency at 40 dB and 60 dB.

Made by ``tools/plot_datasheet.py`` from the netlists of run 4155a6a (OTA and bias extracted, rest schematic).

.. image:: datasheet_noise.png

Input-referred noise density at 60 dB, source resistors included.

Made by ``tools/plot_datasheet.py`` from the netlists of run 4155a6a (OTA and bias extracted, rest schematic).

.. image:: datasheet_cmrr.png

CMRR at 50 Hz of the mismatch samples at each corner.

Made by ``tools/plot_datasheet.py`` from the netlists of run 4155a6a (OTA and bias extracted, rest schematic).

.. image:: datasheet_startup.png

Start-up from a 1 ms supply ramp out of 0 V with the 40 Hz tone on.

Made by ``tools/plot_datasheet.py`` from the netlists of run 4155a6a (OTA and bias extracted, rest schematic).

.. image:: datasheet_overload.png

Recovery of the 60 dB tone from a 300 mV differential electrode step.

Made by ``tools/plot_datasheet.py`` from the netlists of run 4155a6a (OTA and bias extracted, rest schematic).
