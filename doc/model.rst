Behavioural model
=================

``model/pitgain.va`` is a Verilog-A view of pitgain with the ports of
``circuit/pitgain.spice``. OpenVAF compiles it (``make model``) into
``build/model/pitgain.osdi``, which ngspice loads with ``pre_osdi``. It uses
continuous-time constructs only.

Equations
---------

The pins pick the capacitors. With b0 and b1 the logic levels of ``g0`` and
``g1`` (a tanh of 20 mV width about VDD/2):

* C_in = Ca + b0 Cb0 + b1 Cb1 and C_fb = Cf + (1 - b0) Cb0 + (1 - b1) Cb1.
* Each side has C_in from its electrode pin to its summing node, C_fb from the
  summing node to the opposite output, and C_sum from the summing node to
  ground.

The OTA is a two-pole amplifier on the summing-node DM v_id plus its input
noise v_n:

* v_od = A(s) (v_id + v_n), with A(s) = A0 / ((1 + s/p1) (1 + s/p2)).
* The first stage's output is limited to +-v_swing by a tanh, which is the
  model's only nonlinearity.
* outp and outn sit at VDD/2 +- v_od/2, so the output CM is ``vcm`` = VDD/2.

The DC servo draws g_s v_od / 2 out of ``sump`` and returns it into ``sumn``.
Cf integrates it, so d(v_od)/dt = -g_s v_od / C_fb. With g_s = 2 pi f_hp C_fb the
high-pass corner is f_hp at every code, as the servo tails in ``pseudor`` scale
with C_fb. A conductance (C_in + C_fb + C_sum) / 20 ms pulls the summing-node
CM to VDD/2 and carries no DM.

Noise has three terms:

* v_n, white with a 1/f corner: S_v = v_nw^2 (1 + f_nc / f),
* a white current i_nw into each summing node, which stands for the servo's
  own noise and appears at the input as sqrt(2) i_nw / (2 pi f C_in),
* the source resistors, which are the testbench's own.

The supply current is the constant ``idd``, and ``ibias`` is a 5 MOhm load.

Fitting
-------

``benches/model.py`` is the command bench ``model``. At each corner it runs
these block runs on the corner's netlists (OTA and bias extracted, the rest
schematic) and fits the parameters. It writes no cache.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - parameter
     - block run
     - fit
   * - A0, p1, p2, v_swing
     - the circuit of ``benches/ota_openloop.sp`` (OTA and bias, 5 pF per
       output, output CM held through ``vcmfb``)
     - A0 at 10 mHz, p1 at its -3 dB point, p2 from the phase where the gain
       falls to 40 dB, which is where the 40 dB loop crosses over. v_swing is
       half the output DM between +5 mV and -5 mV of DC input.
   * - Ca, Cb0, Cb1, Cf
     - ``capin`` alone, AC currents at 40 Hz in codes 00, 01 and 11
     - Cin and Cfb of each code
   * - C_sum
     - the same ``capin`` run, the OTA run and ``circuit/pitgain.spice``
     - capin's summing-node parasitic, the OTA input capacitance at 1 kHz and
       the 50 fF wire load
   * - f_hp
     - ``tools/inner_loop.py servo_dm``
     - the DM servo's loop crossover at 60 dB
   * - v_nw, f_nc, i_nw
     - the circuit of ``benches/noise.sp``, 0.1 Hz to 10 kHz at 60 dB
     - the spectrum less the 20 kOhm of source resistors, fitted as
       a + b/f + c/f^2 from 1 Hz to 10 kHz and referred back
   * - idd
     - ``benches/supply.sp``
     - the idle current less the 100 nA reference

The OTA has more poles past 30 kHz, and its own unity-gain frequency lies
near 350 kHz with more than 250 degrees of lag. Placing p2 where the 40 dB loop
crosses over keeps the phase right where it matters for both settings.

The bench then runs ``benches/gain.sp`` and ``benches/noise.sp`` twice in the
same fixture, once on the transistors and once with the model in place of
``xdut``, and prints the differences.

Agreement
---------

From ``signoff sim signoff/pitgain.toml model --corner C`` on the tree of
commit d759a15, the model against the transistors (OTA and bias extracted,
rest schematic). The ``model`` row is the magnitude of the 60 dB gain
difference, at most 0.2 dB, and it is met at every corner. The other
columns are model over transistors, less one.

.. list-table::
   :header-rows: 1

   * - corner
     - gain60 (dB)
     - gain40 (dB)
     - bw60
     - f_hp60
     - noise 1 kHz
     - noise 10 Hz
   * - tt
     - 0.047
     - 0.010
     - +1.9 %
     - -0.3 %
     - -0.5 %
     - +0.2 %
   * - slow_cold
     - 0.0003
     - 0.0006
     - +0.8 %
     - +29 %
     - -0.4 %
     - +2.4 %
   * - slow_hot
     - 0.039
     - 0.008
     - +1.5 %
     - +13.5 %
     - -0.4 %
     - +0.7 %
   * - fast_hot
     - 0.043
     - 0.012
     - +2.2 %
     - -22.5 %
     - -0.4 %
     - +0.9 %

The fitted parameters of the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - A0 (dB)
     - p1 (Hz)
     - p2 (kHz)
     - f_hp (Hz)
     - v_nw (nV/rtHz)
     - f_nc (Hz)
     - i_nw (fA/rtHz)
     - v_swing (V)
     - idd (uA)
   * - tt
     - 96.5
     - 47.6
     - 52.3
     - 0.558
     - 84.1
     - 624
     - 1.22
     - 1.195
     - 3.547
   * - slow_cold
     - 98.0
     - 36.9
     - 66.9
     - 0.400
     - 81.1
     - 779
     - 0.53
     - 1.069
     - 3.695
   * - slow_hot
     - 96.7
     - 36.2
     - 49.7
     - 0.722
     - 102.1
     - 608
     - 1.58
     - 1.074
     - 3.538
   * - fast_hot
     - 93.2
     - 73.9
     - 40.5
     - 1.822
     - 90.1
     - 469
     - 3.52
     - 1.311
     - 3.507

The high-pass corner is the weakest figure. The servo's loop crossover
stands for the closed-loop corner, and at fast_hot the pseudo-resistor stacks
across Cf conduct enough to add to the servo, so the transistors' corner lies
23 % above the model's. At slow_cold it lies 29 % below. The gain at 40 Hz
moves by less than 0.01 dB over that range.

Records
-------

These use the model fitted at tt by ``make model-fit`` (the same bench at
tt, commit d759a15) and run in seconds. The transistors were not run for
them, except where a line says so.

``make codes``, gain at 40 Hz against the capacitor ratio, and the corners:

.. list-table::
   :header-rows: 1

   * - code (g1 g0)
     - ratio (dB)
     - gain at 40 Hz (dB)
     - f_hp (Hz)
     - bw (Hz)
   * - 00
     - 39.998
     - 39.984
     - 0.558
     - 41530
   * - 01
     - 43.121
     - 43.101
     - 0.558
     - 29020
   * - 10
     - 47.993
     - 47.958
     - 0.557
     - 15250
   * - 11
     - 60.000
     - 59.867
     - 0.551
     - 3304

``make spectrum``, input-referred noise with the 10 kOhm source resistors:

.. list-table::
   :header-rows: 1

   * - setting
     - 1 Hz (nV/rtHz)
     - 10 Hz (nV/rtHz)
     - 1 kHz (nV/rtHz)
     - 0.5 to 100 Hz (uVrms)
     - 0.5 to 40 Hz (uVrms)
   * - 60 dB
     - 13870
     - 1535
     - 112.9
     - 19.98
     - 19.79
   * - 40 dB
     - 14000
     - 1548
     - 113.9
     - 20.16
     - 19.97

The band is dominated by its low end, where the servo's current noise rises
as 1/f at the input. The 40 dB line uses the noise fitted at 60 dB. The servo
tails at 40 dB carry about ten times the current, so the real 40 dB spectrum
below 10 Hz is likely higher; it was not compared with the transistors.

``make linearity``, THD (harmonics 2 to 9) of the 40 Hz tone against its
output amplitude, over the last 20 cycles of a 1.5 s run:

.. list-table::
   :header-rows: 1

   * - output peak, DM (V)
     - 0.1
     - 0.2
     - 0.4
     - 0.8
     - 1.0
     - 1.1
     - 1.2
     - 1.4 (asked)
   * - THD at 60 dB (dB)
     - -92.8
     - -80.5
     - -67.9
     - -53.1
     - -46.3
     - -42.1
     - -36.3
     - -21.5
   * - THD at 40 dB (dB)
     - -107.1
     - -99.8
     - -87.5
     - -72.5
     - -65.3
     - -60.5
     - -49.0
     - -20.5

At 1.4 V asked the output reached 1.31 V (60 dB) and 1.33 V (40 dB).

These figures describe the model, and the circuit does not back them. Three
transistor runs at tt and 60 dB (scratch decks on the netlists of the
``make model-fit`` run above, 0.6 s of tone after the 20 ms operating point)
gave, over the last 10 cycles less a quadratic trend, -48 dB at 0.39 V peak,
-45 dB at 0.78 V and -26 dB at 1.04 V, where 1.1 V was asked and the output
clipped. The output DM was still drifting there by 0.35 to 0.6 V/s, the slow
servo settling that ``signoff/pending`` lists, so the low-amplitude figures
are bounded by the drift rather than by distortion. The circuit clips near
1.04 V of DM peak in the loop, while the OTA alone swings 1.195 V, so the
model's limit sits about 0.15 V high. A THD record on the transistors needs
a settled part first.
