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
| `pseudor` | `circuit/pseudor.spice` | differential DC servo with integral action, common-mode leakage servo of the summing nodes, pseudo-resistor stacks across Cf |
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
`cmfb` are simulated on their schematics with estimated wire loads. Every figure
below is from transistor-level ngspice runs through `signoff`, never from a
model. No complete `signoff run` exists for the final commit: a CI run of
commit cd877f2 was stopped after its AC benches and part of the settling runs,
because the start-up run at slow_cold had stopped early and still been read, and
the matched sources of `pseudor` that caused it were then removed. The table
therefore names its source run for each row.

* **CI cd877f2**: `.ci/run` on a clean clone of cd877f2, stopped after 65
  minutes (`signoff run signoff/pitgain.toml`, partial). `pseudor` still had the
  matched common-mode sources. `signoff run signoff/ota.toml` and
  `signoff/bias.toml` in the same run ended `SIGNOFF PASS` (zero DRC errors, LVS
  match, layout fault caught).
* **final**: `signoff sim signoff/pitgain.toml startup startup_cm function
  supply headroom servo_dm servo_cm gain leak overload fast_step --samples 10`
  on the final tree, and the same command for `settle`: every corner, mismatch
  samples at tt, extracted `ota` and `bias`.

| Row | Limit | Worst | Unit | Where | Status | Run |
|---|---|---|---|---|---|---|
| gain40 | at least -0.5, at most 0.5 | -0.02692 | dB | fast_hot | met | final |
| gain60 | at least -0.5, at most 0.5 | -0.1786 | dB | fast_hot | met | final |
| bw60 | at least 2000 | 2498 | Hz | slow_hot | met | final |
| highpass | at most 1 | 0.557 | Hz | tt | met | final |
| pm40 | at least 50 | 55.17 | deg | fast_hot | met | CI cd877f2 |
| cm_pm | at least 50 | 69.2 | deg | slow_cold | met | CI cd877f2 |
| noise60 | at most 150 | 136.3 | nV/rtHz | slow_hot | met | CI cd877f2 |
| cmrr | at least 55 | 49.86 | dB | fast_hot sample 2 (120 samples) | missed, 5 of 120 | CI cd877f2 |
| cmrr_stretch | at least 70 | 49.86 | dB | fast_hot sample 2 (120 samples) | missed (stretch), 67 of 120 | CI cd877f2 |
| supply | at most 4 | 3.647 | uA | tt | met | final |
| a0_stretch | at least 110 | 96.57 | dB | tt | missed (stretch) | CI cd877f2 |
| headroom | at least 0 | 40 | mV | slow_hot | met | final |
| function_tt | at least -0.5, at most 0.5 | -0.3345 | dB | tt | met | final |
| function | at least -0.5, at most 0.5 | -0.4254 | dB | fast_hot | met | final |
| output_cm | at least -50, at most 50 | 17.6 | mV | fast_hot | met | final |
| startup | at most 100 | 2.675 | ms | slow_cold | met | final |
| model | at most 0.2 | | dB | | not measured | |
| fhp60_all | at most 5 | 2.304 | Hz | fast_hot | met | final |
| fvf_pm | at least 50 | 75.28 | deg | fast_hot | met | CI cd877f2 |
| fvf_cm_pm | at least 50 | 76.76 | deg | slow_cold | met | CI cd877f2 |
| servo_dm_pm | at least 50 | 68.78 | deg | slow_cold | met | final |
| servo_cm_pm | at least 50 | 104.4 | deg | slow_hot | met | final |
| startup_cm | at most 100 | 25 | ms | slow_hot | met | final |
| settle_vod | at least -20, at most 20 | -360.2 | mV | tt sample 9 (10 samples) | missed, 9 of 10 | final |
| settle_tone | at least -0.5, at most 0.5 | -0.6593 | dB | tt sample 9 (10 samples) | missed, 1 of 10 | final |
| settle_vsum_cm | at least -20, at most 20 | -46.89 | mV | tt sample 2 (10 samples) | missed, 3 of 10 | final |
| leak_vod | at least -20, at most 20 | 729.7 | mV | slow_cold | missed, 3 of 4 | final |
| leak_tone | at least -0.5, at most 0.5 | -0.1855 | dB | fast_hot | met | final |
| overload | at most 1 | 1.3 | s | slow_hot | missed, 2 of 3 | final |
| startup_mm | at most 100 | 149.7 | ms | tt sample 9 (10 samples) | missed, 4 of 10 | final |
| startup_cm_mm | at most 100 | 146.2 | ms | tt sample 9 (10 samples) | missed, 7 of 10 | final |
| fast_step_overshoot | at most 25 | 12.78 | % | fast_hot | met | final |
| fast_step_ripple | at most 1 | 0.0404 | mV | slow_cold | met | final |

The corners are tt, slow_cold, slow_hot and fast_hot of the limits file;
"worst" is the worst corner or mismatch sample. The crossings of the ranges are
in `doc/crossings.rst`.

![closed-loop gain at tt](doc/gain_tt.png)

The plot is generated by `tools/plot_gain.py` (`make plots`) from an AC run of
the schematic at tt with the first build's `pseudor`, and was not made again.

Open items, each with its figure, are in `signoff/pending`. The largest are the
settled output DM of mismatched parts, which still rings at 3 s, recovery from
a 300 mV electrode step and start-up of mismatched parts, which take longer than
their limits, and CMRR at fast_hot. The Verilog-A model and the datasheet are
not built.

## Commands

The sign-off command `signoff` is a tool this project needs; it is installed on
the machine and is not part of the repository. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. Until every row is met the run ends
with `SIGNOFF OPEN`, and `signoff/pending` lists what is open and why.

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

`.ci/run` installs what it uses and runs `make test`, `make gds`, `make check`,
then `make signoff`.

## Documents

* `doc/design_review.rst`: the faults found in the plan, each with its fix and
  the test or run that covers it.
* `doc/gate_leakage.rst`, `doc/summing_node.rst`, `doc/output_cm.rst`: design
  notes.
* `doc/crossings.rst`: the shortest benches at the other crossings of the ranges.
* `doc/layout_core.png`: the drawn `ota` and `bias` (made by `layout/plot_core.py`).
* `doc/failures/`: one short note for each design failure met so far.
