First-stage load current taken as a difference
===============================================

In the first folded OTA the first-stage load current was the difference of a
fixed NMOS sink and the signal mirror, whose current is itself I2 - Ib from two
unrelated references (a PMOS and an NMOS chain). At slow_cold in a scratch run
on the schematic the mirror carried 155 nA against a 150 nA sink, the load
starved, the first-stage output fell to 0.26 V with the sink's cascode in
triode, and the second stage drew 4.4 uA.

Fix: I2 and the first-stage sink come from one NMOS reference diode, and the
sink carries five units against about two and a half in the mirror. The load
now carries 150 to 160 nA at all four corners (``opcheck`` scratch bench on the
schematic), and the second stage 460 to 510 nA.
