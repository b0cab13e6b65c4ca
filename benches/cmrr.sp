pitgain CMRR at 50 Hz, both settings
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0

* A settled transient costs five minutes a sample and this row has 120 samples, so the
* AC runs linearise the 20 ms state. The settle bench judges the settled state.

* 60 DB
alter @vin[acmag] = 1
alter @vecm[acmag] = 0
ac lin 1 50 50
let adm60 = mag(v(outp) - v(outn))
set adm60 = "$&adm60"
alter @vin[acmag] = 0
alter @vecm[acmag] = 1
ac lin 1 50 50
let acm60 = mag(v(outp) - v(outn))
set acm60 = "$&acm60"
let cmrr60 = db($adm60 / $acm60)
set cmrr60 = "$&cmrr60"

* 40 DB
alter vg0 dc = 0
alter vg1 dc = 0
alter @vin[acmag] = 1
alter @vecm[acmag] = 0
ac lin 1 50 50
let adm40 = mag(v(outp) - v(outn))
set adm40 = "$&adm40"
alter @vin[acmag] = 0
alter @vecm[acmag] = 1
ac lin 1 50 50
let acm40 = mag(v(outp) - v(outn))
set acm40 = "$&acm40"
let cmrr40 = db($adm40 / $acm40)

let worst = $cmrr60
if cmrr40 < worst
  let worst = cmrr40
end
echo "cmrr60_db = $cmrr60"
echo "cmrr40_db = $&cmrr40"
echo "cmrr_db = $&worst"
.endc
.end
