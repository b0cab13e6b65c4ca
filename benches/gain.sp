pitgain closed-loop gain at 40 and 60 dB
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
alter @vin[acmag] = 1

* 60 DB
op
ac dec 20 1e-5 1e5
let gdm = db(v(outp) - v(outn))
meas ac g60 find gdm at=40
let gain60_err_db = g60 - 60
let thr60 = g60 - 3
meas ac f_lo60 when gdm=thr60 rise=1
meas ac f_hi60 when gdm=thr60 fall=last
echo "gain60_err_db = $&gain60_err_db"
echo "fhp60_hz = $&f_lo60"
echo "bw60_hz = $&f_hi60"

* 40 DB
alter vg0 dc = 0
alter vg1 dc = 0
op
ac dec 20 1e-5 1e5
let gdm40 = db(v(outp) - v(outn))
meas ac g40 find gdm40 at=40
let gain40_err_db = g40 - 40
let thr40 = g40 - 3
meas ac f_lo40 when gdm40=thr40 rise=1
meas ac f_hi40 when gdm40=thr40 fall=last
echo "gain40_err_db = $&gain40_err_db"
echo "fhp40_hz = $&f_lo40"
echo "bw40_hz = $&f_hi40"
.endc
.end
