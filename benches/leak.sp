pitgain settled with a gate-leakage mismatch, then the 60 dB tone
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m tonedelay=3
.param g0v=1 g1v=1

* LEAKAGE STIMULUS
* 0.3 pA drawn from sump alone stands for a gate-leakage mismatch between the two
* summing nodes, which the kit's mismatch cards do not draw. It is a bench stimulus,
* never part of the IP.
ileak xdut.sump 0 0.3p

.include settled_tone.spice
.end
