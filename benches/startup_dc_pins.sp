pitgain start-up with its inputs applied before the supply, bench current and gain pins rising with it
.include ../circuit/pitgain.spice
.include fixture.spice
.param tone=0.4m ramp=1 pinramp=1 iramp=1
.param g0v=1 g1v=1
.include startup_dc.spice
.end
