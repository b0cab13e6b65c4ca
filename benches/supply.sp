pitgain idle supply current
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save i(vdd) outp outn

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* The idle current is read from a transient, since a failed op would go unnoticed.
tran 50u 20m
meas tran idd avg i(vdd) from=10m to=20m
let vocmv = (v(outp) + v(outn)) / 2
meas tran vocm avg vocmv from=10m to=20m
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
echo "vocm_v = $&vocm"
.endc
.end
