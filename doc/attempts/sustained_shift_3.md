# sustained_shift, attempt 3: revision 3a

Design: pair devices 0.15/10 um with their wells on VDD, replica a plain 250-finger diode at 10 nA from the bench
current, 0.5 pF on the midpoint, injector a 7.5/0.13 um PMOS with its gate on the summing node and source, drain and
well on VDD, reset switch 0.15/0.13 um PMOS (doc/architecture.md, revision 3a).

Run: `signoff run signoff/hakra.toml` with the extracted core, five corners (README names the run and its figures).

Result: the net current into each summing node is 1.2 to 10 pA, but the shift is 1.5 to 80 mV (worst at ss_hot).

Cause: the pair saturates within about 100 mV at about 40 pA, so under +-150 mV its mean current barely moves with
the summing node's level: the shift is the net current over the pair's saturated output conductance. At 125 C the
p+ junctions of the pair's sources on the midpoint, in wells on VDD, add an offset of the same kind. Meeting 20 mV
needs the net current under about 3 pA at every corner, which a gate-current injector that tracks the input pair
only within a factor of 7 over the corners cannot give, or a pair that does not saturate within 150 mV.
