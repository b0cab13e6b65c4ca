Model fit: second pole and low-frequency noise
==============================================

Two parts of the first fit in ``benches/model.py`` failed at tt, in
``signoff sim signoff/pitgain.toml model --corner tt`` runs of the working
tree before commit d759a15 (OTA and bias extracted, rest schematic).

Second pole
-----------

The first fit placed p2 from the OTA's phase at its own unity-gain frequency.
The OTA bench showed the lag there at 253 degrees, so no second pole fits:
past 30 kHz the OTA has more poles than two, and its unity gain lies near
350 kHz, far below A0 times p1 (about 3.2 MHz).

Fix: p2 is placed from the phase where the OTA gain falls to 40 dB, which is
where the 40 dB loop crosses over and where the phase matters for both
settings. The fit then gave p2 = 52 kHz at tt and the 60 dB bandwidth within
2.2 % at every corner (``doc/model.rst``).

Low-frequency noise
-------------------

The first noise fit took the OTA's own input noise from a ``.noise`` run of the
OTA bench (white floor and 1/f corner) and placed it at the model's OTA input.
The model then read 0.9 % low at 1 kHz but 54 % low at 10 Hz against the noise
bench on the transistors. A second fit on the preamplifier's spectrum with the
same two terms moved the 10 Hz error only to 41 %. Below about 30 Hz the
preamplifier's input-referred density falls as 1/f, not as 1/sqrt(f): it is a
white current into the summing nodes (the servos' own noise) seen through
C_in, which no OTA voltage term can follow.

Fix: the model has a white current source at each summing node, and the fit
is a + b/f + c/f^2 on the preamplifier's spectrum less the source resistors.
The model then agrees within 0.5 % at 1 kHz and 2.4 % at 10 Hz at every
corner.
