Crossings of the specification ranges
=====================================

The four locked corners of pitgain (tt, slow_cold, slow_hot, fast_hot) move
process, supply, temperature and the passives together. The specification's
ranges allow other combinations: process tt, ss, ff, sf or fs, 1.08 to 1.32 V,
-20 to 85 C, and res and cap at wcs or bcs. Before the corners count as
closed, we run each block's shortest testbench once at eight of these
crossings. The runs are outside CI, so they gate nothing by themselves.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - sf_cold
     - sf
     - 1.08
     - -20
     - typical
   * - sf_hot
     - sf
     - 1.32
     - 85
     - typical
   * - fs_cold
     - fs
     - 1.08
     - -20
     - typical
   * - fs_hot
     - fs
     - 1.32
     - 85
     - typical
   * - ff_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_high
     - ss
     - 1.32
     - -20
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -20
     - bcs, against the transistors
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs, against the transistors

Testbenches
-----------

Each candidate testbench was timed once at tt with ``signoff sim
signoff/pitgain.toml BENCH --corner tt --schematic``, two at a time. The times
are the wall time of each command.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Time at tt (s)
     - Chosen for
   * - openloop
     - 21
     - ota
   * - supply
     - 24
     - bias
   * - function
     - 59
     - capin, cmfb
   * - headroom
     - 64
     - ota
   * - fvf
     - 86
     -
   * - servo_cm
     - 90
     - pseudor
   * - servo_dm
     - 90
     -
   * - gain
     - 93
     - capin, pseudor
   * - loop
     - 140
     -

* ``ota``: openloop is the shortest, but its only row (a0_stretch) is a
  stretch row at tt. headroom adds the OTA's binding row and is shorter than
  fvf and loop.
* ``bias`` has no testbench of its own. supply reads the idle current, the
  100 nA reference included.
* ``capin``: function reads the 60 dB tone against the capacitor ratio. gain
  adds the 40 dB setting and the bandwidth.
* ``pseudor``: gain holds fhp60_all, the high-pass corner that the
  differential servo now sets, and servo_cm the phase margin of the
  common-mode leakage servo. servo_dm was left out.
* ``cmfb``: function also holds output_cm. loop, which holds cm_pm, was left
  out.

The list is the ``BLOCKS`` table at the top of ``tools/crossings.py``, so a
renamed or added pseudor testbench is one edit there.

Running
-------

``make crossings`` runs ``tools/crossings.py``, which calls ``signoff sim`` once
per crossing with the chosen testbenches and writes the table below to
``build/crossings/crossings.rst``.

* ``benches/crossings.toml`` includes ``signoff/pitgain.toml`` (which includes
  the limits file) and adds only the eight corners. ``signoff validate``
  accepts this, so no bench or row is copied. It stays outside ``signoff/``
  because CI runs every configuration there.
* ``--corner`` replaces each row's own corners. The rows that the
  specification states at tt only (highpass, supply, function_tt and
  a0_stretch) are therefore judged at the crossings too. The table marks
  them "spec at tt only". A miss there is shown, but it binds nothing.
* ``--schematic`` keeps ota and bias on their schematics, since
  ``signoff/pitgain.toml`` gives both a layout.
* The script exits with an error when ``signoff sim`` exits with anything
  but 0 or 1, when a row is absent, not measured or not from the schematic,
  when it exits 1 with every row met, or when the circuit, benches,
  configuration or bench scripts change during the sweep. In the last case no
  table is written.

A sweep takes about 27 minutes on two cores.

Results
-------

The sweep was made on a copy of the work tree taken at 15:37 UTC, because the
circuit and configuration were edited during the sweeps made in the tree. In
the copy, ``make crossings`` ran ``signoff sim benches/crossings.toml openloop
headroom supply function gain servo_cm --corner CROSSING --schematic --out
build/crossings/CROSSING -j 2`` once at each crossing, at commit 6b3837f with
uncommitted changes (``git status --short circuit`` lists ``ota.spice``,
``pitgain.spice`` and ``pseudor.spice``). The SHA-256 of ``circuit/``,
``benches/``, ``signoff/pitgain*.toml`` and the bench scripts in ``tools/``
began 1b467780d7b1. Every figure is from the schematic. The make target exited
with an error, because servo_cm_pm was not measured at fs_cold.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Figure
     - Limit
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_low
     - ss_high
     - ss_bcs
     - ff_wcs
   * - ota
     - a0_stretch
     - ``openloop.a0_db``
     - at least 110 dB, stretch, spec at tt only
     - **94.544 missed**
     - **94.627 missed**
     - **97.733 missed**
     - **97.483 missed**
     - **91.896 missed**
     - **98.859 missed**
     - **99.103 missed**
     - **91.685 missed**
   * - ota
     - headroom
     - ``headroom.margin_mv``
     - at least 0 mV
     - 190 met
     - 210 met
     - 130 met
     - 190 met
     - 110 met
     - 270 met
     - 120 met
     - 230 met
   * - bias
     - supply
     - ``supply.idd_ua``
     - at most 4 uA, spec at tt only
     - 3.692 met
     - 3.7969 met
     - 3.4693 met
     - 3.6658 met
     - 3.4161 met
     - **4.0165 missed**
     - 3.7996 met
     - 3.6121 met
   * - capin, cmfb
     - function_tt
     - ``function.tone60_err_db``
     - at least -0.5, at most 0.5 dB, spec at tt only
     - -0.24122 met
     - -0.13324 met
     - **-6.5413 missed**
     - -0.092654 met
     - -0.16516 met
     - **-19.35 missed**
     - **-27.122 missed**
     - -0.13822 met
   * - capin, cmfb
     - function
     - ``function.tone60_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.24122 met
     - -0.13324 met
     - **-6.5413 missed**
     - -0.092654 met
     - -0.16516 met
     - **-19.35 missed**
     - **-27.122 missed**
     - -0.13822 met
   * - capin, cmfb
     - output_cm
     - ``function.vocm_err_mv``
     - at least -50, at most 50 mV
     - 1.3121 met
     - 2.9463 met
     - 18.626 met
     - 14.39 met
     - 15.066 met
     - 2.7645 met
     - 10.492 met
     - 18.106 met
   * - capin, pseudor
     - gain40
     - ``gain.gain40_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.01593 met
     - -0.01117 met
     - -0.01158 met
     - -0.00685 met
     - -0.03156 met
     - 0.00125 met
     - -0.0236 met
     - -0.00832 met
   * - capin, pseudor
     - gain60
     - ``gain.gain60_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.16662 met
     - -0.11979 met
     - -0.1163 met
     - -0.09719 met
     - -0.20747 met
     - -0.08027 met
     - -0.12091 met
     - -0.17917 met
   * - capin, pseudor
     - bw60
     - ``gain.bw60_hz``
     - at least 2000 Hz
     - 3626 met
     - 3129.4 met
     - 3497.6 met
     - 2944.9 met
     - 3538.6 met
     - 3073.2 met
     - 4364.6 met
     - 2563 met
   * - capin, pseudor
     - highpass
     - ``gain.fhp60_hz``
     - at most 1 Hz, spec at tt only
     - 0.13648 met
     - 0.84944 met
     - 0.023997 met
     - 0.32533 met
     - **1.2595 missed**
     - 0.014233 met
     - 0.0086595 met
     - **1.1384 missed**
   * - capin, pseudor
     - fhp60_all
     - ``gain.fhp60_hz``
     - at most 5 Hz
     - 0.13648 met
     - 0.84944 met
     - 0.023997 met
     - 0.32533 met
     - 1.2595 met
     - 0.014233 met
     - 0.0086595 met
     - 1.1384 met
   * - pseudor
     - servo_cm_pm
     - ``servo_cm.servo_cm_pm_deg``
     - at least 50 deg
     - 114.15 met
     - 107.33 met
     - **not measured**
     - 108.94 met
     - 107.86 met
     - 130.57 met
     - 125.13 met
     - 106.7 met

Findings
--------

* The preamplifier stops working in the function run at three cold
  crossings. Over 75 to 100 ms the differential output sits far below zero
  instead of swinging 0.8 Vpp around it, while the output CM stays within
  19 mV of VDD/2.

  .. list-table::
     :header-rows: 1

     * - Crossing
       - Output DM, 75 to 100 ms (V)
       - tone60_err_db
       - thd60_pct
     * - fs_cold
       - -1.019 to -0.643
       - -6.54
       - 29.5
     * - ss_high
       - -1.306 to -1.220
       - -19.35
       - 35.4
     * - ss_bcs
       - -1.046 to -1.010
       - -27.12
       - 25.0

  The output DM is held at DC by the differential servo in ``pseudor`` (the
  pseudo-resistors carry about a femtoamp), so we count these as ``pseudor``
  failures. The runs do not show which device is at fault. The gain rows,
  from an AC run, are met at the same crossings. At sf_cold the
  output is offset as well (-0.538 to 0.240 V, 1.1 % THD), though the tone
  is still within 0.25 dB.
* At fs_cold the common-mode leakage servo in ``pseudor`` has almost no loop
  gain. servo_cm printed a phase margin of 168.9 deg at a crossover of
  0.021 Hz at the 60 dB setting, and no crossover at 40 dB, so servo_cm_pm
  is not measured. A copy of its deck with the loop gain printed (in our run
  folder, not in the project) peaks at +0.34 dB at 60 dB and at -1.38 dB at
  40 dB, between 10 uHz and 100 kHz.
* Typical-only rows judged at the crossings: supply reads 4.017 uA at
  ss_high against 4 uA, and highpass reads 1.26 Hz at ff_low and 1.14 Hz at
  ff_wcs against 1 Hz. fhp60_all (at most 5 Hz) is met everywhere. The
  a0_stretch row is missed at every crossing (91.7 to 99.1 dB), as at tt.
* Every other row is met. The smallest margins are headroom at ff_low
  (110 mV), bw60 at ff_wcs (2563 Hz) and output_cm at fs_cold (18.6 mV).
