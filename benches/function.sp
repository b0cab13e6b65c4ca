pitgain whole circuit, 40 Hz tone at 60 dB
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn xdut.sump xdut.sumn vdd

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
op
let vsum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
let vout_cm = (v(outp) + v(outn)) / 2
echo "op_vsum_cm_v = $&vsum_cm"
echo "op_vout_cm_v = $&vout_cm"

* 0.4 mV peak differential, so 0.8 Vpp differential out at a ratio of 1000
tran 20u 100m 50m
* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 0.0999
  echo "the transient stopped at $&tlast s"
  quit 1
end
linearize
let vd = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
let vscm = (v(xdut.sump) + v(xdut.sumn)) / 2 - v(vdd) / 2
meas tran vdmax max vd from=75m to=100m
meas tran vdmin min vd from=75m to=100m
meas tran ocm avg vocm from=50m to=100m
meas tran scm avg vscm from=50m to=100m
let tone60_err_db = db((vdmax - vdmin) / (2 * 0.4m * 1000))
let vocm_err_mv = ocm * 1000
let vsum_cm_err_mv = scm * 1000

* HARMONICS OVER TWO WHOLE PERIODS
let w = 2 * pi * 40
let t = time
let fund = sqrt(mean(vd * sin(w * t))^2 + mean(vd * cos(w * t))^2)
let dist = 0
let k = 2
while k <= 5
  let dist = dist + mean(vd * sin(k * w * t))^2 + mean(vd * cos(k * w * t))^2
  let k = k + 1
end
let thd60_pct = 100 * sqrt(dist) / fund

echo "tone60_err_db = $&tone60_err_db"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vsum_cm_err_mv = $&vsum_cm_err_mv"
echo "thd60_pct = $&thd60_pct"
.endc
.end
