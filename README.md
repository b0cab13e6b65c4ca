# pitgain

pitgain is a fully balanced capacitive-feedback preamplifier for ECG and EEG
electrodes on IHP SG13G2, built from `sg13_lv` devices at 1.2 V. Two static
pins set 40 dB or 60 dB. The core is a flipped-voltage-follower (FVF)
gm-enhanced OTA after *An FVF-Based Gm-Enhanced Fully Balanced Preamplifier*
(Faraji Baghtash and Kargar, Section 2), carried from 0.6 V and nanoamp bias in
180 nm to 1.2 V and about 3.5 uA in SG13G2.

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
              outp/outn   | stacks, |  +-+------+  +-----+----+
                          | CM servo|<-|  bias  |->|   cmfb   |<-- outp/outn
                          +---------+  | mirrors|  +----------+
                            ^ vcm      | VDD/2  |
                            +----------| ref    |<-- ibias, 100 nA
                                       +--------+
```

| block | file | job |
|---|---|---|
| `ota` | `circuit/ota.spice` | folded FVF input stage with R_X between the X nodes, local CMFB through MR1/MR2, plain second stage, Miller Cc |
| `bias` | `circuit/bias.spice` | `vbn`, `vbp`, `vbnc` from the 100 nA reference, `vcm` = VDD/2 |
| `capin` | `circuit/capin.spice` | cap_cmim input array and Cf, gain switches and their inverters |
| `pseudor` | `circuit/pseudor.spice` | pseudo-resistor stacks across Cf, common-mode leakage servo of the summing nodes |
| `cmfb` | `circuit/cmfb.spice` | output CM sense (stacks and cap_cmim) and error amplifier into the second stage |
| `pitgain` | `circuit/pitgain.spice` | top level with estimated wire loads, ports `inp inn outp outn ibias g0 g1 vdd vss` |

Every block is a hand-written SPICE subcircuit with the reason for each size
beside the device. The benches are plain ngspice decks in `benches/`.

## Results

Every figure below is from the transistor-level schematic: no block is drawn
yet, so the rows the specification marks "extracted" are judged on the
schematic for now. The table is `build/signoff/pitgain/spec/table.md` of the
`signoff run signoff/pitgain.toml` that `.ci/run` made on a clean clone of
commit efb101b (2026-12-25). "Worst" is the worst corner or mismatch sample;
the corners are tt, slow_cold, slow_hot and fast_hot of the limits file.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain at 40 Hz against the capacitor ratio 100 (40 dB setting), extracted OTA | at least -0.5, at most 0.5 | -0.03336 | dB | fast_hot | -0.03336 | -0.00012 | met on the schematic |
| closed-loop gain at 40 Hz against the capacitor ratio 1000 (60 dB setting), extracted OTA | at least -0.5, at most 0.5 | -0.21578 | dB | fast_hot | -0.21578 | -0.09398 | met on the schematic |
| upper -3 dB frequency at the 60 dB setting, extracted | at least 2000 | 2565.7 | Hz | slow_hot | 2565.7 | 3638.7 | met on the schematic |
| lower -3 dB frequency at the 60 dB setting, set by the pseudo-resistors and Cf | at most 1 | 0.10418 | Hz | tt | 0.10418 | 0.10418 | met on the schematic |
| phase margin of the differential loop at the 40 dB setting, extracted | at least 50 | 59.588 | deg | fast_hot | 59.588 | 71.903 | met on the schematic |
| phase margin of the output common-mode feedback loop | at least 50 | 70.971 | deg | slow_cold | 70.971 | 79.728 | met on the schematic |
| input-referred noise at 1 kHz at the 60 dB setting, source resistors included, .noise on the extracted netlist | at most 150 | 135.4 | nV/rtHz | slow_hot | 112.55 | 135.4 | met on the schematic |
| CMRR at 50 Hz untrimmed, worst gain setting, every sample of a fixed-seed mismatch run with capacitor mismatch | at least 55 | 51.687 | dB | fast_hot sample 11 | 51.687 | 98.607 | missed on the schematic |
| CMRR under mismatch, stretch | at least 70 | 51.687 | dB | fast_hot sample 11 | 51.687 | 98.607 | missed on the schematic (stretch) |
| idle supply current from a transient, the 100 nA bias reference included | at most 4 | 3.5755 | uA | tt | 3.5755 | 3.5755 | met on the schematic |
| OTA open-loop DC gain, stretch | at least 110 | 96.572 | dB | tt | 96.572 | 96.572 | missed on the schematic (stretch) |
| input-CM window of the FVF stage around VDD/2: the smaller of the distances by which the OTA input CM can move down and up from VDD/2 before the OTA gain at 10 Hz falls 1 dB | at least 0 | 40 | mV | slow_hot | 40 | 200 | met on the schematic |
| whole circuit in transient: 40 Hz tone at the 60 dB setting, 0.8 Vpp differential out, gain against the capacitor ratio | at least -0.5, at most 0.5 | -0.13459 | dB | tt | -0.13459 | -0.13459 | met on the schematic |
| whole circuit in transient at every corner, as function_tt | at least -0.5, at most 0.5 | -0.23289 | dB | fast_hot | -0.23289 | -0.087178 | met on the schematic |
| output common mode against VDD/2 during the function run | at least -50, at most 50 | 18.102 | mV | fast_hot | -4.771 | 18.102 | met on the schematic |
| from a supply ramp out of 0 V with the 40 Hz tone on: time until the output CM stays within 20 mV of VDD/2 and the tone's differential amplitude within 1 dB of its final value | at most 100 | 2.625 | ms | slow_cold | 0.975 | 2.625 | met on the schematic |
| Verilog-A model against the extracted transistors: magnitude of the difference in 60 dB gain at 40 Hz | at most 0.2 |  | dB |  |  |  | not measured |
| lower -3 dB frequency at the 60 dB setting at every corner, so the 40 Hz gain keeps its margin where the pseudo-resistors are weakest | at most 5 | 0.47295 | Hz | fast_hot | 0.002968 | 0.47295 | met on the schematic |
| phase margin of the inner FVF loop of the input stage, broken between its drain node and the shunt and mirror gates, differential excitation | at least 50 | 84.306 | deg | fast_hot | 84.306 | 102.5 | met on the schematic |
| phase margin of the inner FVF loop, common-mode excitation | at least 50 | 75.386 | deg | slow_cold | 75.386 | 77.398 | met on the schematic |
| phase margin of the summing-node common-mode leakage servo, broken at its amplifier output | at least 50 | 103.94 | deg | slow_hot | 103.94 | 129.6 | met on the schematic |
| after start-up with the electrodes at 0 V, an electrode CM step to VDD/2 kicks the summing nodes up by about 0.6 V: time until the output CM stays within 20 mV of VDD/2 and the tone within 1 dB, as the startup row | at most 100 | 1.125 | ms | slow_cold | 0 | 1.125 | met on the schematic |

![closed-loop gain at tt](doc/gain_tt.png)

The plot is generated by `tools/plot_gain.py` (`make plots`) from an AC run of
the schematic at tt, with the bench fixture of `benches/gain.sp`.

The run ends `SIGNOFF OPEN`: CMRR under mismatch misses at fast_hot and tt
(`doc/failures/cmrr_servo.rst`), and the Verilog-A model is not built. Both
stand in `signoff/pending` with the layout and the other parts not built yet.
The last five rows are the project's own.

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
