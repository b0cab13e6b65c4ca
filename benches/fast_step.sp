pitgain 1 mV differential electrode step with a 1 ns edge at 40 dB
.include ../circuit/pitgain.spice
.include fixture.spice
.param dmstep=1m dmdelay=10u dmedge=1n
.param g0v=0 g1v=0
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn

.control
set num_threads=1
* Each operating point is the state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* Steps of at most 5 ns, so a ringing inner loop up to tens of megahertz shows.
tran 1n 200u 0 5n
* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 199.9u
  echo "the transient stopped at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)
meas tran v0 avg vd from=0 to=9u
meas tran vfin avg vd from=180u to=200u
meas tran vpk max vd from=10u to=200u
meas tran rmax max vd from=180u to=200u
meas tran rmin min vd from=180u to=200u
let swing = vfin - v0
let overshoot_pct = 100 * (vpk - vfin) / swing
let ripple_mv = 1000 * (rmax - rmin)
let step_v = swing
echo "step_v = $&step_v"
echo "overshoot_pct = $&overshoot_pct"
echo "ripple_mv = $&ripple_mv"
.endc
.end
