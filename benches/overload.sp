pitgain recovery from a 300 mV differential electrode step during the 60 dB tone
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m dmstep=0.3 dmdelay=0.2
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn

.control
set num_threads=1
* Each operating point is the state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* A femtocoulomb on a summing node is 50 mV of output DM, so the charge tolerance
* drops from its 10 fC default to 0.1 fC. A tighter value stops the run with
* "timestep too small" where the tone or an electrode step starts.
option chgtol=1e-16
* Steps of at most 1 ms: at 2 ms the tt run stopped with "timestep too small" at 1.31 s.
tran 0.5m 1.5 0 1m
* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 1.499
  echo "the transient stopped at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)

* AMPLITUDE BEFORE THE STEP
meas tran pmax max vd from=0.15 to=0.2
meas tran pmin min vd from=0.15 to=0.2
let before = pmax - pmin

* LAST WINDOW OUTSIDE 1 DB
* Windows of one period stepped by half a period. If the tone is still off in the last
* window, recovery_s is the whole span after the step, a lower bound that fails the row.
let recovery = 0
let start = 0.2
while start < 1.475
  meas tran wmax max vd from=$&start to=$&start+25m
  meas tran wmin min vd from=$&start to=$&start+25m
  let ratio = (wmax - wmin) / before
  if ratio < 0.891
    let recovery = start + 25m - 0.2
  end
  if ratio > 1.122
    let recovery = start + 25m - 0.2
  end
  let start = start + 12.5m
end
let before_v = before
echo "before_v = $&before_v"
echo "recovery_s = $&recovery"
.endc
.end
