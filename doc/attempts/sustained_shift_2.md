# sustained_shift, attempt 2: tracking injector with a picoampere mirror

Design: pair biased from the bench current (ipr) through a 1250-finger replica kept saturated by a PMOS follower;
injector made of a replica of one input device (5 uA in 1 um) setting the gate-to-channel voltage of a 54 um
tunnelling device of the pair's L, whose gate current a 0.15/30 um PMOS mirror copied into each summing node.

Run: single `sustained` and `pseudores` runs on the schematic (build/ scratch), tt, ss_cold and ff_hot.

Result: 88 mV at tt; at tt, ss_cold and ss_hot the DC operating point did not converge and fell back to ngspice's
transient operating point; at ff_hot the injector drew 1.75 times the input pair's gate current (net 37 pA) and
the pair ran 6 times high (i150 246 pA).

Cause: three coupled picoampere nodes per side, the injector's 5 uA replica running at 7.8 uA at fast and hot, and
a replica follower that could not hold the replica saturated at both ss_cold and ff_hot (doc/failures.md).
