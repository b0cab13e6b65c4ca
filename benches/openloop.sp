pitgain OTA open-loop gain, read inside the closed loop
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=0 g1v=0
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain
.save outp outn xdut.sump xdut.sumn

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
alter @vin[acmag] = 1
ac dec 20 1e-3 1e8
* The OTA gain is the output over its own input, wherever the loop puts them.
let aol = db((v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn)))
meas ac a0 find aol at=0.01
meas ac fu when aol=0
* The OTA has more poles past 30 kHz, so its unity-gain frequency lies far below A0 times p1.
let fu_mhz = fu / 1e6
echo "a0_db = $&a0"
echo "fu_mhz = $&fu_mhz"
.endc
.end
