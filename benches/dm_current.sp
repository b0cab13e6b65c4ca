pitgain summing-node DM current with the output DM held at zero, 60 dB
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain

* IDEAL DM SERVO
* A bench stimulus, never part of the IP. A proportional-integral current, drawn out of
* sump and pushed into sumn, holds the output DM at zero. The DM servo inside pseudor
* stays in the circuit, but it is far slower and sees almost no error, so it stays near
* its power-up balance. The current read here is the DM current that the summing nodes
* need beyond the servo's injection at its power-up balance.
* A current I drawn from sump and pushed into sumn moves the output DM by -2I/Cf per
* second, so the proportional term pi * 100 Hz * Cf crosses over at 100 Hz, well below
* the 2.3 kHz closed-loop pole. With the plant an integrator, the integral term needs its
* own zero (25 Hz), which puts both closed-loop poles at 50 Hz (3.2 ms) and leaves
* 74 degrees of phase margin with the amplifier's pole.
.param cfeedback=20.016f fservo=100 fzero=25
.param gprop={3.14159265 * fservo * cfeedback}
.param gint={2 * 3.14159265 * fzero * gprop / 1p * 1n}
vdmsense xdut.sump dmsense 0
gdmprop dmsense xdut.sumn outp outn {gprop}
gdmint dmsense xdut.sumn dmint 0 1p    ; 1 pA per volt on dmint
gdmcharge 0 dmint outp outn {gint}
cdmint dmint 0 1n
rdmint dmint 0 1t    ; DC path, 1000 s
.save outp outn dmint i(vdmsense)

.control
set num_threads=1
* Each operating point is the state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* A femtocoulomb on a summing node is 50 mV of output DM.
option chgtol=1e-16
* Steps of at most 5 us. The current also moves with the step size and the tolerances,
* by up to 0.12 pA on two fast_hot samples (steps of 2.5 to 20 us, abstol down to 1e-14),
* and no setting tried converged, so a figure is good to about 0.1 pA.
tran 5u 50m 0 5u
* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 49.99m
  echo "the transient stopped at $&tlast s"
  quit 1
end

* SERVO CURRENT AND RESIDUAL OUTPUT DM
let vd = v(outp) - v(outn)
let idm = i(vdmsense)
meas tran idm_avg avg idm from=40m to=50m
meas tran vod_avg avg vd from=40m to=50m
let idm_pa = idm_avg * 1e12
let idm_abs_pa = abs(idm_pa)
let vod_mv = vod_avg * 1000
echo "idm_pa = $&idm_pa"
echo "idm_abs_pa = $&idm_abs_pa"
echo "vod_mv = $&vod_mv"
.endc
.end
