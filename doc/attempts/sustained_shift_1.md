# sustained_shift, attempt 1: first cut

Design: PMOS pseudo-resistor pair, common gate one replica VSG below the pair's midpoint, replica fed from a
self-made 100 nA reference (a long PMOS at full gate drive); an NMOS gate-leakage injector with its gate on VDD and
source and drain on the summing node; input pair with 48 um2 of thin gate per side.

Run: `signoff run signoff/hakra.toml` on the schematic at the five corners (first cut, before revision 3).

Result: 46.4 mV at ss_hot and 57.5 mV at ff_cold against 20 mV; 6 to 15 mV at the other corners.

Cause: the pair saturates near 50 pA and its bias spread 17 times over the corners (28 to 464 pA at 150 mV), and the
injector over- or under-compensated the input pair's gate current by corner, so the net current that the saturated
pair had to carry under +-150 mV was tens of pA.
