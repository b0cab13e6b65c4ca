pitgain settled under mismatch, then the 60 dB tone
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m tonedelay=3
.param g0v=1 g1v=1
.include settled_tone.spice
.end
