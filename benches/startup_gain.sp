pitgain 60 dB gain and output DM of a part 0.6 s after power-up, then the tone
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m tonedelay=0.6 ramp=1
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn vdd

* A femtoampere on a summing node moves the output DM by 50 mV/s, so the servo's
* currents must be resolved to a fraction of that. gmin at 1e-18, as in the benches
* that start from the DC state; the default gave the same figures on two samples.
.option abstol=1e-14 chgtol=1e-16 gmin=1e-18

.control
set num_threads=1
* Every node starts at 0 V, the supply ramps in 1 ms and the electrode CM sits at
* VDD/2. The part settles without the tone for 0.6 s, and the 40 Hz tone starts at
* 0.6 s. Steps of at most 0.5 ms, 50 to a period of the tone.
tran 50u 650m 0 500u uic

* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 0.6499
  echo "the transient stopped at $&tlast s"
  quit 1
end
let vd = v(outp) - v(outn)

* OUTPUT DM AND EACH OUTPUT BEFORE THE TONE
meas tran vod_end avg vd from=0.55 to=0.6
meas tran vop_end avg v(outp) from=0.55 to=0.6
meas tran von_end avg v(outn) from=0.55 to=0.6
let vod_mv = vod_end * 1000
let vop_mv = vop_end * 1000
let von_mv = von_end * 1000

* TONE BY PROJECTION OVER ITS TWO PERIODS, OUTPUT DM BEFORE IT TAKEN OUT
let w = 2 * pi * 40
let ps = (vd - vod_end) * sin(w * (time - 0.6))
let pc = (vd - vod_end) * cos(w * (time - 0.6))
meas tran is integ ps from=0.6 to=0.65
meas tran ic integ pc from=0.6 to=0.65
let amp = 2 / 0.05 * sqrt(is^2 + ic^2)
let tone60_err_db = db(amp / (0.4m * 1000))

echo "vod_mv = $&vod_mv"
echo "vop_mv = $&vop_mv"
echo "von_mv = $&von_mv"
echo "tone60_err_db = $&tone60_err_db"
.endc
.end
