pitgain start-up from a supply ramp, tone on from t = 0
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m ramp=1
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn vdd

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* Every node starts at 0 V. The supply ramps in 1 ms, the electrode CM sits at VDD/2
* and the tone runs from t = 0.
* Steps of at most 20 us, as in startup_cm, where mismatched parts at slow_cold
* stopped with "timestep too small" 0.3 ms into the same supply ramp at 50 us.
tran 50u 150m 0 20u uic
* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 0.1499
  echo "the transient stopped at $&tlast s"
  quit 1
end
linearize
let vocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
let vd = v(outp) - v(outn)

* output CM held within 20 mV
let cmbad = abs(vocm) gt 0.02
meas tran tcm when cmbad=0.5 cross=last

* tone amplitude within 1 dB of the last period, in windows of one period stepped by half
meas tran vfmax max vd from=125m to=150m
meas tran vfmin min vd from=125m to=150m
let afinal = vfmax - vfmin
let tamp = 0
let start = 0
while start < 125m
  meas tran wmax max vd from=$&start to=$&start+25m
  meas tran wmin min vd from=$&start to=$&start+25m
  let ratio = (wmax - wmin) / afinal
  if ratio < 0.891
    let tamp = start + 25m
  end
  if ratio > 1.122
    let tamp = start + 25m
  end
  let start = start + 12.5m
end
let settle = tcm
if tamp > tcm
  let settle = tamp
end
let settle_ms = settle * 1000
let tcm_ms = tcm * 1000
let tamp_ms = tamp * 1000
echo "tcm_ms = $&tcm_ms"
echo "tamp_ms = $&tamp_ms"
echo "settle_ms = $&settle_ms"
.endc
.end
