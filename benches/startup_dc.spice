* START-UP WITH THE INPUTS APPLIED BEFORE THE SUPPLY
* Shared by the startup_dc and startup_dc_pins benches.
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn vdd xdut.sump xdut.sumn

* gmin at 1e-18: with ngspice's default of 1e-12 S the simulated CMFB inputs fall
* to 0 V at slow_cold and the part latches (doc/failures/dc_state_latch.rst).
.option abstol=1e-14 chgtol=1e-16 gmin=1e-18

.control
set num_threads=1

* The electrodes were applied long before the supply. The run starts from the DC
* state with the supply at 0 V and the other sources applied (the operating point at
* t = 0, no uic): the electrodes hold inp and inn at VDD/2, and the unpowered part's
* own junctions and gates set its inner nodes.
tran 50u 400m 0 20u

* The state the run starts from
meas tran vsum_cm0 find v(xdut.sump) at=0
meas tran vsum_cm0n find v(xdut.sumn) at=0
let vsum0_mv = (vsum_cm0 + vsum_cm0n) / 2 * 1000
echo "vsum0_mv = $&vsum0_mv"

* A run that stops early (timestep too small) must not be measured.
let tlast = time[length(time) - 1]
if tlast < 0.3999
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
meas tran vfmax max vd from=375m to=400m
meas tran vfmin min vd from=375m to=400m
let afinal = vfmax - vfmin
let tamp = 0
let start = 0
while start < 375m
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

* The last period's tone against the 0.8 Vpp that 60 dB gives, and its output CM
let tone_end_db = 20 * log10(afinal / (2 * 1000 * 0.4m))
meas tran vocm_end avg vocm from=375m to=400m
let vocm_end_mv = vocm_end * 1000
let settle_ms = settle * 1000
echo "settle_ms = $&settle_ms"
echo "tone_end_db = $&tone_end_db"
echo "vocm_end_mv = $&vocm_end_mv"
.endc
