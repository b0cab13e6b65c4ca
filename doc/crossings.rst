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
     - pseudor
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
  differential servo now sets, servo_dm the phase margin of that servo and
  servo_cm the phase margin of the common-mode leakage servo.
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

Made by ``make crossings`` at commit d444cda, which ran ``signoff sim benches/crossings.toml openloop headroom supply function gain servo_dm servo_cm --corner CROSSING --schematic --out build/crossings/CROSSING -j 2`` once at each crossing. The SHA-256 of circuit/, benches/, signoff/pitgain*.toml and the bench scripts in tools/ began c72889e062e9. Every figure is from the schematic.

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
     - **94.575 missed**
     - **94.619 missed**
     - **97.803 missed**
     - **97.47 missed**
     - **91.891 missed**
     - **98.988 missed**
     - **99.339 missed**
     - **91.68 missed**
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
     - 3.6919 met
     - 3.7969 met
     - 3.4682 met
     - 3.6658 met
     - 3.4161 met
     - **4.0131 missed**
     - 3.7949 met
     - 3.6121 met
   * - capin, cmfb
     - function_tt
     - ``function.tone60_err_db``
     - at least -0.5, at most 0.5 dB, spec at tt only
     - -0.027609 met
     - -0.10035 met
     - 0.11728 met
     - -0.10638 met
     - -0.18758 met
     - 0.12194 met
     - 0.25365 met
     - -0.11583 met
   * - capin, cmfb
     - function
     - ``function.tone60_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.027609 met
     - -0.10035 met
     - 0.11728 met
     - -0.10638 met
     - -0.18758 met
     - 0.12194 met
     - 0.25365 met
     - -0.11583 met
   * - capin, cmfb
     - output_cm
     - ``function.vocm_err_mv``
     - at least -50, at most 50 mV
     - 1.2317 met
     - 2.9307 met
     - 16.563 met
     - 14.363 met
     - 15.048 met
     - -0.79286 met
     - -2.9552 met
     - 18.097 met
   * - capin, pseudor
     - gain40
     - ``gain.gain40_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.01166 met
     - -0.0095 met
     - -0.00784 met
     - -0.00425 met
     - -0.03017 met
     - 0.00583 met
     - -0.02165 met
     - -0.00718 met
   * - capin, pseudor
     - gain60
     - ``gain.gain60_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.16632 met
     - -0.11082 met
     - -0.11506 met
     - -0.09032 met
     - -0.19909 met
     - -0.04365 met
     - -0.12027 met
     - -0.17199 met
   * - capin, pseudor
     - bw60
     - ``gain.bw60_hz``
     - at least 2000 Hz
     - 3626.3 met
     - 3122.6 met
     - 3497.6 met
     - 2940.2 met
     - 3531.3 met
     - 3047.9 met
     - 4365.6 met
     - 2558.2 met
   * - capin, pseudor
     - highpass
     - ``gain.fhp60_hz``
     - at most 1 Hz, spec at tt only
     - 0.20622 met
     - **1.1426 missed**
     - 0.14171 met
     - 0.46334 met
     - **1.6319 missed**
     - 0.7491 met
     - 0.15848 met
     - **1.4588 missed**
   * - capin, pseudor
     - fhp60_all
     - ``gain.fhp60_hz``
     - at most 5 Hz
     - 0.20622 met
     - 1.1426 met
     - 0.14171 met
     - 0.46334 met
     - 1.6319 met
     - 0.7491 met
     - 0.15848 met
     - 1.4588 met
   * - pseudor
     - servo_dm_pm
     - ``servo_dm.servo_dm_pm_deg``
     - at least 50 deg
     - 78.163 met
     - 77.288 met
     - 81.433 met
     - 77.357 met
     - 81.079 met
     - 82.807 met
     - 61.261 met
     - 84.239 met
   * - pseudor
     - servo_cm_pm
     - ``servo_cm.servo_cm_pm_deg``
     - at least 50 deg
     - 114.2 met
     - 106.48 met
     - **not measured**
     - 107.44 met
     - 107.46 met
     - 119.93 met
     - 128.5 met
     - 106.28 met

Findings
--------

The sweep ran at commit d444cda, before the matched common-mode sources were
removed from ``pseudor`` (``doc/failures/dm_servo.rst``, attempt 8). It was not
run again after that change.

* Every binding row that holds at every corner is met at all eight crossings,
  with one exception: at fs_cold the common-mode leakage servo in ``pseudor``
  has no loop-gain crossover at 40 dB, so ``servo_cm_pm`` is not measured
  there. The CM servo's gain is lowest at slow NMOS and cold, where its sense
  pair and mirrors run on the least current. Listed in ``signoff/pending``.
* The function run holds its tone within 0.26 dB at every crossing, and the
  output CM within 18.1 mV of VDD/2.
* Rows that the specification states at tt only are judged here too and
  miss at some crossings: supply is 4.01 uA at ss_high (1.32 V), and the
  high-pass corner is 1.14, 1.63 and 1.46 Hz at sf_hot, ff_low and ff_wcs
  against the 1 Hz of the tt row. The 5 Hz row for every corner is met
  everywhere. The open-loop gain stretch row (110 dB at tt) is missed at
  every crossing, 91.7 to 99.3 dB.
* ``make crossings`` exits with an error because of the misses and the
  figure not measured at fs_cold. That is its designed behaviour.
