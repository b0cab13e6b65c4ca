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

Each candidate testbench was timed once at tt (at commit d444cda, with 2 us
operating-point steps) with ``signoff sim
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

A sweep takes about 14 minutes with three jobs (the sweep of commit 2311321
below).

Results
-------

Made by ``make crossings`` at commit 2311321, which ran ``signoff sim benches/crossings.toml openloop headroom supply function gain servo_dm servo_cm --corner CROSSING --schematic --out build/crossings/CROSSING -j 3`` once at each crossing. The SHA-256 of circuit/, benches/, signoff/pitgain*.toml and the bench scripts in tools/ began 95b31926efb3. Every figure is from the schematic.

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
     - **94.596 missed**
     - **94.636 missed**
     - **97.821 missed**
     - **97.498 missed**
     - **91.902 missed**
     - **99.012 missed**
     - **99.365 missed**
     - **91.69 missed**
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
     - 3.7971 met
     - 3.4682 met
     - 3.666 met
     - 3.4162 met
     - **4.0132 missed**
     - 3.7953 met
     - 3.6122 met
   * - capin, cmfb
     - function_tt
     - ``function.tone60_err_db``
     - at least -0.5, at most 0.5 dB, spec at tt only
     - -0.055481 met
     - -0.10683 met
     - 0.084104 met
     - -0.11825 met
     - -0.18293 met
     - 0.1636 met
     - 0.34331 met
     - -0.16369 met
   * - capin, cmfb
     - function
     - ``function.tone60_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.055481 met
     - -0.10683 met
     - 0.084104 met
     - -0.11825 met
     - -0.18293 met
     - 0.1636 met
     - 0.34331 met
     - -0.16369 met
   * - capin, cmfb
     - output_cm
     - ``function.vocm_err_mv``
     - at least -50, at most 50 mV
     - 1.304 met
     - 2.9793 met
     - 16.219 met
     - 14.432 met
     - 15.091 met
     - -0.78995 met
     - -1.4302 met
     - 18.127 met
   * - capin, pseudor
     - gain40
     - ``gain.gain40_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.0116 met
     - -0.00945 met
     - -0.00786 met
     - -0.00419 met
     - -0.02996 met
     - 0.00585 met
     - -0.02164 met
     - -0.00726 met
   * - capin, pseudor
     - gain60
     - ``gain.gain60_err_db``
     - at least -0.5, at most 0.5 dB
     - -0.16401 met
     - -0.10578 met
     - -0.11205 met
     - -0.07821 met
     - -0.19682 met
     - 0.0064 met
     - -0.11877 met
     - -0.16869 met
   * - capin, pseudor
     - bw60
     - ``gain.bw60_hz``
     - at least 2000 Hz
     - 3625.8 met
     - 3121.9 met
     - 3496.5 met
     - 2934.8 met
     - 3532.5 met
     - 3013.7 met
     - 4366.3 met
     - 2558.2 met
   * - capin, pseudor
     - highpass
     - ``gain.fhp60_hz``
     - at most 1 Hz, spec at tt only
     - 0.35418 met
     - **1.8482 missed**
     - 0.23785 met
     - 0.87863 met
     - **2.2511 missed**
     - 0.92448 met
     - 0.22992 met
     - **2.0319 missed**
   * - capin, pseudor
     - fhp60_all
     - ``gain.fhp60_hz``
     - at most 5 Hz
     - 0.35418 met
     - 1.8482 met
     - 0.23785 met
     - 0.87863 met
     - 2.2511 met
     - 0.92448 met
     - 0.22992 met
     - 2.0319 met
   * - pseudor
     - servo_dm_pm
     - ``servo_dm.servo_dm_pm_deg``
     - at least 50 deg
     - 77.358 met
     - 77.605 met
     - 82.927 met
     - 77.787 met
     - 81.221 met
     - 86.628 met
     - 64.901 met
     - 84.622 met
   * - pseudor
     - servo_cm_pm
     - ``servo_cm.servo_cm_pm_deg``
     - at least 50 deg
     - 114.27 met
     - 108.02 met
     - 154.74 met
     - 109.72 met
     - 108.24 met
     - 126.16 met
     - 127.35 met
     - 107.19 met

Findings
--------

The sweep ran at commit 2311321, after the matched common-mode sources were
removed from ``pseudor`` and with the operating points at 10 us steps (5 us in
``headroom``).

* Every binding row that holds at every corner is met at all eight crossings.
  The sweep of commit 5b3cd77 found one exception, ``headroom`` at fs_hot,
  whose operating point stopped with "timestep too small" at 10 us steps. The
  bench now steps at 5 us, and the margin there is 190 mV.
* The common-mode servo's phase margin, which the sweep of commit d444cda could
  not measure at fs_cold (no loop-gain crossover at 40 dB), is 154.7 degrees
  there now.
* The function run holds its tone within 0.35 dB at every crossing, and the
  output CM within 18.1 mV of VDD/2.
* Rows that the specification states at tt only are judged here too and
  miss at some crossings: supply is 4.01 uA at ss_high (1.32 V), and the
  high-pass corner is 1.85, 2.25 and 2.03 Hz at sf_hot, ff_low and ff_wcs
  against the 1 Hz of the tt row. The 5 Hz row for every corner is met
  everywhere. The open-loop gain stretch row (110 dB at tt) is missed at
  every crossing, 91.7 to 99.4 dB.
* The sweep printed no fault, so the script ended without an error: every row
  was measured at every crossing, and each miss is of a row stated at tt only.

The sweep's shortest benches miss what a long start-up shows. At slow
transistors with fast passives, -20 C and 1.08 V, a 1 s start-up of a matched
part drifted to about -0.8 V of output DM (``doc/failures/dm_powerup_kick.rst``).
That crossing, with ``hbt`` at wcs, is now the corner ``slow_cold_bcs`` of
``signoff/pitgain.toml``, where every row without a corner list runs in CI,
with two rows of its own on the 1 s start-up (``startup_cross`` and
``startup_cross_tone``).
