pitgain input-referred noise at 60 dB
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=1 g1v=1
xdut inp inn outp outn ibias g0 g1 vdd 0 pitgain

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
alter @vin[acmag] = 1
noise v(outp, outn) vin lin 1 1000 1000
let vn60_nv = inoise_spectrum * 1e9
echo "vn60_nv = $&vn60_nv"
noise v(outp, outn) vin lin 1 10 10
let vn60_10hz_nv = inoise_spectrum * 1e9
echo "vn60_10hz_nv = $&vn60_10hz_nv"
.endc
.end
