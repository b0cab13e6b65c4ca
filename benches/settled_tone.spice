* SETTLED PART, THEN THE 60 DB TONE
* Shared by the settle and leak benches. The part settles without the tone for 3 s
* at steps of up to 10 ms, a fiftieth of the slowest servo time constant, and the
* 40 Hz tone starts at 3 s.
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn xdut.sump xdut.sumn vdd

.control
set num_threads=1
* Each operating point is the state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* A femtocoulomb on a summing node is 50 mV of output DM, so the charge tolerance
* drops from its 10 fC default to 0.1 fC. A tighter value stops the run with
* "timestep too small" where the tone or an electrode step starts.
option chgtol=1e-16
tran 1m 3.1 0 10m
* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 3.099
  echo "the transient stopped at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)
let vscm = (v(xdut.sump) + v(xdut.sumn)) / 2 - v(vdd) / 2

* OUTPUT DM AND ITS DRIFT AT THE END OF SETTLING
meas tran vod_end avg vd from=2.9 to=3.0
meas tran vod_before avg vd from=2.4 to=2.5
meas tran scm avg vscm from=2.9 to=3.0
let vod_mv = vod_end * 1000
let vod_drift_mv = (vod_end - vod_before) * 1000
let vsum_cm_err_mv = scm * 1000

* TONE BY PROJECTION OVER ITS LAST TWO PERIODS
let w = 2 * pi * 40
let ps = vd * sin(w * (time - 3))
let pc = vd * cos(w * (time - 3))
meas tran is integ ps from=3.05 to=3.1
meas tran ic integ pc from=3.05 to=3.1
let amp = 2 / 0.05 * sqrt(is^2 + ic^2)
let tone60_err_db = db(amp / (0.4m * 1000))

echo "vod_mv = $&vod_mv"
echo "vod_drift_mv = $&vod_drift_mv"
echo "vsum_cm_err_mv = $&vsum_cm_err_mv"
echo "tone60_err_db = $&tone60_err_db"
.endc
