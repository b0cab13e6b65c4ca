Leakage servo could not sink at the hot corners
===============================================

The first servo of our own drove its injector stacks from a diode-loaded
amplifier whose output could not go below its tail node, and every injector
device had its well on vdd. In ``function`` runs at slow_hot and fast_hot on
the schematic, before the fix of commit eaaa278, the summing-node common mode
rose 100 to 125 mV above VDD/2 within 100 ms, with the amplifier output pinned
at its lowest level.

Cause: the injectors conducted strongly toward the summing nodes but weakly
away from them, because the reverse body bias of the wells at vdd raised the
threshold of the devices that sink. The amplifier could not open them further.

Fix: the amplifier output is mirrored from both branches, so it swings close
to either rail, and each injector device sits in its own well tied to its
source, so both directions conduct alike. The summing-node common mode stays
within 22 mV of VDD/2 during ``function`` at every corner (schematic of commit
efb101b, as DR-1 of ``doc/design_review.rst`` gives it).
