# pitgain

pitgain is a fully balanced capacitive-feedback preamplifier for ECG and EEG
electrodes on IHP SG13G2, built from `sg13_lv` devices at 1.2 V. Two static
pins set 40 dB or 60 dB. The core is a flipped-voltage-follower (FVF)
gm-enhanced OTA after *An FVF-Based Gm-Enhanced Fully Balanced Preamplifier*
(Faraji Baghtash and Kargar, Section 2), carried from 0.6 V and nanoamp bias in
180 nm to 1.2 V and about 3.6 uA in SG13G2.

```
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
```

| block | file | job |
|---|---|---|
| `ota` | `circuit/ota.spice` | folded FVF input stage with R_X between the X nodes, local CMFB through MR1/MR2, plain second stage, Miller Cc; drawn in `layout/pitgain_core.py` |
| `bias` | `circuit/bias.spice` | `vbn`, `vbp`, `vbnc` from the 100 nA reference, `vcm` = VDD/2; drawn in `layout/pitgain_core.py` |
| `capin` | `circuit/capin.spice` | cap_cmim input array and Cf, gain switches and their inverters |
| `pseudor` | `circuit/pseudor.spice` | differential DC servo with integral action, common-mode leakage servo of the summing nodes, window clamps on the summing nodes, pseudo-resistor stacks across Cf |
| `cmfb` | `circuit/cmfb.spice` | output CM sense (stacks and cap_cmim) and error amplifier into the second stage |
| `pitgain` | `circuit/pitgain.spice` | top level with estimated wire loads, ports `inp inn outp outn ibias g0 g1 vdd vss` |

![ota and bias as drawn](doc/layout_core.png)

Every block is a hand-written SPICE subcircuit with the reason for each size
beside the device. The benches are plain ngspice decks in `benches/`. The layout
script draws with KLayout's own database module rather than gdstk: the kit's
PCells place only inside KLayout, so one process holds the devices and the
wiring and no GDS passes between two libraries.

## Results

The OTA and the bias block are drawn and extracted; `capin`, `pseudor` and
`cmfb` are simulated on their schematics with estimated wire loads. Every bench
of the preamplifier runs on the two extracted netlists. Every figure below is
from transistor-level ngspice runs through `signoff`, except the rows `model`
(the Verilog-A model against the transistors) and `model_fhp60` (the model's
own high-pass corner).

The table is printed by `tools/results_table.py build/signoff/pitgain/report.json`
from the `signoff run signoff/pitgain.toml` that `.ci/run` made on a clean
clone of commit f200b15 with an empty HOME (`SIGNOFF OPEN`, every failing row
listed in `signoff/pending`, the three fault entries of the two planted circuit faults caught). Mismatch
rows give the sample, and "listed" marks a row that is open in
`signoff/pending` with its reason. The stretch rows were missed in the same
run: `cmrr_stretch` 50.3 dB against 70 (59 of 120 samples under 70 dB) and
`a0_stretch` 96.6 dB at tt against 110. In the same CI run
`signoff run signoff/ota.toml` and `signoff/bias.toml` ended `SIGNOFF PASS`
(zero DRC errors, LVS match, the layout fault caught) and 179 pytest cases
passed. The whole `.ci/run` took 33 minutes on 8 cores, and
`doc/run_budget.rst` gives the core-minutes of each bench.

| Row | Status | Worst figure, limit and spread |
|---|---|---|
| gain40 | met | -0.0271 dB (at least -0.5, at most 0.5) at fast_hot; 4 values from -0.0271 to 0.00666 |
| gain60 | met | -0.17873 dB (at least -0.5, at most 0.5) at fast_hot; 4 values from -0.17873 to -0.0718 |
| bw60 | met | 2497.73 Hz (at least 2000) at slow_hot; 4 values from 2497.7 to 3551.6 |
| highpass | met | 0.553201 Hz (at most 1) at tt |
| pm40 | met | 55.1335 deg (at least 50) at fast_hot; 4 values from 55.133 to 69.06 |
| cm_pm | met | 69.2614 deg (at least 50) at slow_cold; 4 values from 69.261 to 78.418 |
| noise60 | met | 136.009 nV/rtHz (at most 150) at slow_hot; 4 values from 112.87 to 136.01 |
| cmrr | missed, listed | 50.2757 dB (at least 55) at fast_hot sample 27; 120 values from 50.276 to 94.937, 5 outside |
| supply | met | 3.64698 uA (at most 4) at tt |
| headroom | met | 40 mV (at least 0) at slow_hot; 4 values from 40 to 200 |
| function_tt | met | -0.257213 dB (at least -0.5, at most 0.5) at tt |
| function | met | -0.413659 dB (at least -0.5, at most 0.5) at fast_hot; 4 values from -0.41366 to 0.084249 |
| output_cm | met | 17.5986 mV (at least -50, at most 50) at fast_hot; 4 values from -4.8016 to 17.599 |
| startup | met | 2.675 ms (at most 100) at slow_cold; 4 values from 0.975 to 2.675 |
| model | met | 0.04659 dB (at most 0.2) at tt; 4 values from 0.0003 to 0.04659 |
| fhp60_all | met | 2.30342 Hz (at most 5) at fast_hot; 4 values from 0.30714 to 2.3034 |
| fvf_pm | met | 75.201 deg (at least 50) at fast_hot; 4 values from 75.201 to 97.082 |
| fvf_cm_pm | met | 76.7683 deg (at least 50) at slow_cold; 4 values from 76.768 to 78.828 |
| servo_dm_pm | met | 69.2107 deg (at least 50) at slow_cold; 4 values from 69.211 to 84.069 |
| servo_cm_pm | met | 104.36 deg (at least 50) at slow_hot; 4 values from 104.36 to 122.72 |
| startup_cm | met | 25 ms (at most 100) at slow_hot; 4 values from 0 to 25 |
| settle_vod | missed, listed | -519.53 mV (at least -20, at most 20) at tt sample 3; 10 values from -519.53 to 338.44, 10 outside |
| settle_tone | missed, listed | -0.520479 dB (at least -0.5, at most 0.5) at tt sample 3; 10 values from -0.52048 to 0.319, 1 outside |
| settle_vsum_cm | missed, listed | -46.8755 mV (at least -20, at most 20) at tt sample 2; 10 values from -46.876 to -5.337, 3 outside |
| leak_vod | missed, listed | 735.407 mV (at least -20, at most 20) at slow_cold; 4 values from -685.39 to 735.41, 4 outside |
| leak_tone | met | -0.286457 dB (at least -0.5, at most 0.5) at fast_hot; 4 values from -0.28646 to 0.083413 |
| overload | missed, listed | 1.3 s (at most 1) at tt; 4 values from 0.225 to 1.3, 3 outside |
| startup_mm | missed, listed | 137.625 ms (at most 100) at slow_hot sample 5; 40 values from 0.525 to 137.62, 14 outside |
| startup_cm_mm | missed, listed | 146.825 ms (at most 100) at tt sample 5; 40 values from 0 to 146.82, 21 outside |
| fast_step_overshoot | met | 12.7916 % (at most 25) at fast_hot; 4 values from 1.3231 to 12.792 |
| fast_step_ripple | met | 0.04778 mV (at most 1) at slow_cold; 4 values from 0.00127 to 0.04778 |
| model_fhp60 | met | 0.551638 Hz (at most 1) at tt |

The corners are tt, slow_cold, slow_hot and fast_hot of the limits file, and
`slow_cold_bcs` of `signoff/pitgain.toml` (slow transistors with fast passives
at -20 C and 1.08 V). The other crossings of the ranges are in
`doc/crossings.rst`.

![closed-loop gain at tt](doc/gain_tt.png)

The plot is generated by `tools/plot_gain.py` (`make plots`) from an AC run of
the whole schematic (OTA and bias included, not extracted) at tt with the DC
servo of commit 5b3cd77, from its 20 ms operating point. The datasheet's plots
are made from the netlists of a whole run, with the OTA and bias extracted.

Open items, each with its figure, are in `signoff/pending`. The largest are the
output DM of mismatched parts, which still wanders by hundreds of millivolts
after 3 s and after 10 s, recovery from a 300 mV electrode step and start-up of
mismatched parts, which take longer than their limits, and CMRR under
mismatch, lowest where a sample's 20 ms state has not yet settled.

`pseudor` is still the DC servo of the second build. Its replacement, with
separate low-pass and integrator states, constants set from the reference by
counts of identical units, current-source CM injectors and a fast-settle input
`fsettle`, exists so far as the behavioural deck `model/servo_loop.cir`
(`make servo-loop`, figures of the model in `doc/summing_node.rst`). The DM
current it must return was measured on the transistors with an ideal bench
servo (`make dm-current`): at most 0.196 pA over 10 samples at each corner, so
its injector range is 0.5 pA or more. Four transistor attempts in a scratch copy
were not adopted; `doc/failures/dm_servo.rst` (attempts 11 to 14) and
`doc/picoamp_units.rst` give what they showed.

The datasheet is `doc/datasheet.rst`. The Verilog-A model `model/pitgain.va`
and its fit from block runs are described in `doc/model.rst`.

## Commands

The sign-off command `signoff` is a tool this project needs; it is installed on
the machine and is not part of the repository. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. Until every row is met the run ends
with `SIGNOFF OPEN`, and `signoff/pending` lists what is open and why.

The Python packages of `requirements.txt` are installed in a virtual
environment inside the clone, because the machine's Python may refuse
`pip install`:

```
python3 -m venv .venv
.venv/bin/python -m pip install -r requirements.txt
. .venv/bin/activate
```

Activate it before running `make`, so that the Makefile, the pytest cases and
the bench commands that `signoff` starts all find the packages. On Debian the
`venv` module comes with the `python3-venv` package.

| command | what it does |
|---|---|
| `make signoff` | draws the core, then runs `signoff run` on every configuration in `signoff/` (the main job) |
| `make test` | runs the pytest cases of the measurement code and of the rule script (`python3 -m pytest -q tests`) |
| `make gds` | draws `ota` and `bias` into `build/gds/` with `layout/pitgain_core.py` in KLayout |
| `make check` | measures LU.b and the wide-metal space rules on both GDS files with `layout/check_rules.py` |
| `make sim BENCH=gain CORNER=tt` | one bench at one corner while designing |
| `make crossings` | each block's shortest benches at the other crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make gmid` | remakes the gm/ID tables in `tools/gmid/` |
| `make leakage` | one-device gate-leakage runs of the input device (`doc/gate_leakage.rst`) |
| `make plots` | remakes `doc/gain_tt.png` |
| `make model` | compiles `model/pitgain.va` with OpenVAF into `build/model/pitgain.osdi` |
| `make model-fit CORNER=tt` | runs the model bench at one corner, which fits the model from block runs |
| `make codes`, `make spectrum`, `make linearity` | records on the fitted model, too long for CI (`doc/model.rst`) |
| `make servo-loop CORNER=all` | the behavioural deck of both summing-node loops, with fast settle, at one corner or all four, in seconds (`doc/summing_node.rst`) |
| `make dm-current` | the DM current each of 10 mismatched samples needs at every corner, with an ideal bench servo, outside CI (`doc/summing_node.rst`) |
| `make picoamp` | one-device runs of picoamp count mirrors, off currents and junction leakage at every corner (`doc/picoamp_units.rst`) |
| `make datasheet-plots DATASHEET_RUN=build/signoff/pitgain` | remakes the datasheet's plots from a whole run |
| `python3 tools/datasheet_table.py build/signoff/pitgain --commit HASH` | rewrites the datasheet's table of rows from a whole run |
| `python3 tools/run_budget.py build/signoff/pitgain/spec` | core-minutes per bench of the last run (`doc/run_budget.rst`) |

`.ci/run` installs what it uses, makes the same `.venv` and puts it first on
`PATH`, then runs `make test`, `make model`, `make gds`, `make check` and
`make signoff`.

## Documents

* `doc/datasheet.rst`: ports, operating range, the rows with their figures,
  the main curves, the changes from the reference OTA and the block areas.
* `doc/model.rst`: the Verilog-A model, its fit and its records.
* `doc/design_review.rst`: the faults found in the plan, each with its fix and
  the test or run that covers it.
* `doc/gate_leakage.rst`, `doc/summing_node.rst`, `doc/output_cm.rst`,
  `doc/picoamp_units.rst`: design notes.
* `doc/crossings.rst`: the shortest benches at the other crossings of the ranges.
* `doc/run_budget.rst`: core-minutes per bench of a whole run.
* `doc/layout_core.png`: the drawn `ota` and `bias` (made by `layout/plot_core.py`).
* `doc/failures/`: one short note for each design failure met so far.
