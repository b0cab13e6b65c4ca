pitgain start-up with its inputs applied before the supply, gain pins held high
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m ramp=1
.param g0v=1 g1v=1
.include startup_dc.spice
.end
