pitgain start-up from a supply ramp, held for 1 s with the tone on
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m ramp=1
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn vdd

* A femtoampere on a summing node moves the output DM by 50 mV/s, so the servo's
* currents must be resolved to a fraction of that.
.option abstol=1e-14 chgtol=1e-16

.control
set num_threads=1
* Every node starts at 0 V, the supply ramps in 1 ms, the electrode CM sits at
* VDD/2 and the tone runs from t = 0. Steps of at most 100 us, 250 to a period of
* the tone: the part is matched, and 20 us made the run take over an hour.
tran 50u 1 0 100u uic

* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 0.9999
  echo "the transient stopped at $&tlast s"
  quit 1
end
linearize
let vocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
let vd = v(outp) - v(outn)

* Last moment the output CM was outside 20 mV of VDD/2, over the whole run
let cmbad = abs(vocm) gt 0.02
let tcm = vecmax(cmbad * time)

* Tone within 1 dB of its amplitude over the last period, windows of one period
meas tran vfmax max vd from=975m to=1
meas tran vfmin min vd from=975m to=1
let afinal = vfmax - vfmin
let tamp = 0
let start = 0
while start < 975m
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

* Tone gain and output DM offset in five-period windows from 100 ms on, by
* projection on the tone, which leaves the offset out. The worst window is kept.
let w = 2 * pi * 40
let ps = vd * sin(w * time)
let pc = vd * cos(w * time)
let gain_worst = 0
let vod_worst = 0
let start = 100m
while start < 876m
  meas tran is integ ps from=$&start to=$&start+125m
  meas tran ic integ pc from=$&start to=$&start+125m
  meas tran vodw avg vd from=$&start to=$&start+125m
  let err = db(2 / 0.125 * sqrt(is^2 + ic^2) / (0.4m * 1000))
  if abs(err) > abs(gain_worst)
    let gain_worst = err
  end
  if abs(vodw) > abs(vod_worst)
    let vod_worst = vodw
  end
  let start = start + 62.5m
end
let tone60_worst_db = gain_worst
let vod_worst_mv = vod_worst * 1000
echo "settle_ms = $&settle_ms"
echo "tone60_worst_db = $&tone60_worst_db"
echo "vod_worst_mv = $&vod_worst_mv"
.endc
.end
