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
clone of commit 4155a6a with an empty HOME (`SIGNOFF OPEN`, every failing row
listed in `signoff/pending`, the three fault entries of the two planted circuit faults caught). Mismatch
rows give the sample, and "listed" marks a row that is open in
`signoff/pending` with its reason. The stretch rows were missed in the same
run: `cmrr_stretch` 21.2 dB against 70 (52 of 120 samples under 70 dB) and
`a0_stretch` 96.6 dB at tt against 110. In the same CI run
`signoff run signoff/ota.toml` and `signoff/bias.toml` ended `SIGNOFF PASS`
(zero DRC errors, LVS match, the layout fault caught) and 180 pytest cases
passed. The whole `.ci/run` took 109 minutes on 8 cores, and
`doc/run_budget.rst` gives the core-minutes of each bench. The `.ci/run` of
commit 6421e58, whose own rows name the benches of the longest runs first,
gave the same figures for every row and took 93 minutes
(`doc/run_budget.rst`).

| Row | Status | Worst figure, limit and spread |
|---|---|---|
| gain40 | met | -0.02752 dB (at least -0.5, at most 0.5) at fast_hot; 5 values from -0.02752 to 0.00667 |
| gain60 | met | -0.17821 dB (at least -0.5, at most 0.5) at fast_hot; 5 values from -0.17821 to -0.07188 |
| bw60 | met | 2495 Hz (at least 2000) at slow_hot; 5 values from 2495 to 4271.3 |
| highpass | met | 0.55278 Hz (at most 1) at tt |
| pm40 | met | 55.167 deg (at least 50) at fast_hot; 5 values from 55.167 to 69.058 |
| cm_pm | met | 67.8823 deg (at least 50) at slow_cold_bcs; 5 values from 67.882 to 78.418 |
| noise60 | met | 136.165 nV/rtHz (at most 150) at slow_hot; 5 values from 103.37 to 136.16 |
| cmrr | missed, listed | 21.2071 dB (at least 55) at slow_cold sample 1; 120 values from 21.207 to 97.849, 4 outside |
| supply | met | 3.67587 uA (at most 4) at tt |
| headroom | met | 40 mV (at least 0) at slow_hot; 5 values from 40 to 200 |
| function_tt | met | -0.298448 dB (at least -0.5, at most 0.5) at tt |
| function | met | -0.367285 dB (at least -0.5, at most 0.5) at fast_hot; 5 values from -0.36728 to -0.17567 |
| output_cm | met | 17.6039 mV (at least -50, at most 50) at fast_hot; 5 values from -4.8017 to 17.604 |
| startup | met | 2.675 ms (at most 100) at slow_cold; 5 values from 0.975 to 2.675 |
| model | met | 0.04662 dB (at most 0.2) at tt; 5 values from 0.00023 to 0.04662 |
| fhp60_all | met | 2.31935 Hz (at most 5) at fast_hot; 5 values from 0.23412 to 2.3194 |
| fvf_pm | met | 75.2407 deg (at least 50) at fast_hot; 5 values from 75.241 to 97.086 |
| fvf_cm_pm | met | 76.814 deg (at least 50) at slow_cold; 5 values from 76.814 to 78.864 |
| servo_dm_pm | met | 67.697 deg (at least 50) at slow_cold_bcs; 5 values from 67.697 to 84.105 |
| servo_cm_pm | met | 104.601 deg (at least 50) at slow_hot; 5 values from 104.6 to 122.71 |
| startup_cm | met | 37.5 ms (at most 100) at slow_hot; 5 values from 0 to 37.5 |
| settle_vod | missed, listed | 548.819 mV (at least -20, at most 20) at tt sample 7; 10 values from -334.87 to 548.82, 9 outside |
| settle_tone | met | -0.313775 dB (at least -0.5, at most 0.5) at tt sample 4; 10 values from -0.31378 to 0.12953 |
| settle_vsum_cm | missed, listed | -50.1033 mV (at least -20, at most 20) at tt sample 7; 10 values from -50.103 to -2.0291, 7 outside |
| leak_vod | missed, listed | -682.817 mV (at least -20, at most 20) at fast_hot; 5 values from -682.82 to 424.91, 5 outside |
| leak_tone | met | -0.281743 dB (at least -0.5, at most 0.5) at fast_hot; 5 values from -0.28174 to 0.073 |
| overload | missed, listed | 1.3 s (at most 1) at tt; 5 values from 0.2375 to 1.3, 4 outside |
| startup_mm | missed, listed | 149.225 ms (at most 100) at fast_hot sample 6; 40 values from 0.875 to 149.22, 21 outside |
| startup_cm_mm | missed, listed | 142.125 ms (at most 100) at fast_hot sample 6; 40 values from 25 to 142.12, 21 outside |
| startup_dc | met | 30.1 ms (at most 100) at slow_cold |
| startup_dc_pins | met | 31.65 ms (at most 100) at slow_cold |
| startup_cross | met | 2.45 ms (at most 100) at slow_cold_bcs |
| startup_cross_tone | met | -0.256469 dB (at least -0.5, at most 0.5) at slow_cold_bcs |
| fast_step_overshoot | met | 12.7537 % (at most 25) at fast_hot; 5 values from 0.94181 to 12.754 |
| fast_step_ripple | met | 0.0032 mV (at most 1) at tt; 5 values from 0.00045 to 0.0032 |
| model_fhp60 | met | 0.553718 Hz (at most 1) at tt |

The rows `startup_dc` and `startup_dc_pins` above are from their earlier start
with `uic` from 0 V. Since commit b898719 they start from the part's own DC
state; in the `.ci/run` of commit bfc3a24 they gave 2.75 and 2.8 ms at
slow_cold, and the new row `startup_gain_mm` was missed, 36.7 dB low at
slow_cold sample 2 (listed). That run ended `SIGNOFF FAIL` only because the
model bench could not read the fixture's reference current, which commit
2ec699e mends.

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
mismatch, lowest on a sample whose output rails at slow_cold.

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
| `python3 tools/run_budget.py build/signoff/pitgain/spec` | core-minutes per bench of the last run (`doc/run_budget.rst`); with `--replay signoff/pitgain.toml`, the wall time that the configuration's bench order gives those runs on eight cores |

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
