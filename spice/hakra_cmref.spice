* HAKRA common-mode reference: rppd divider with rsil in its upper leg, so the tap falls with temperature
.subckt hakra_cmref vdd vss vcmref

* 13 rppd units 1 um wide; the tap sits 8 units above vss. The tap ratio falls from 0.611 at -40 C to 0.607 at
* 27 C and 0.601 at 125 C (typical passives; 0.611 to 0.612 at -40 C and 0.600 to 0.602 at 125 C at wcs and bcs,
* op of the divider alone). At -40 C, slow, the input pair's tail needs the output CM near 0.614 VDD for its 30 mV of idle margin,
* since the inputs sit at the output CM; at 125 C, slow, the top of full scale runs the boosted PMOS cascode into
* triode and a mismatch sample's positive offset lengthens its settling, so the output CM sits 10 to 20 mV under
* 0.614 VDD there (mismatch bench at ss_hot, 20 samples; settling in step, ss_hot, 20 samples; doc/failures.md)
XR1 vdd n1 vss rppd w=1u l=18.75u b=0
XR2 n1 n2 vss rppd w=1u l=18.75u b=0
XR3 n2 n3 vss rppd w=1u l=18.75u b=0
XR4 n3 n4 vss rppd w=1u l=18.75u b=0
XR5 n4 s1 vss rppd w=1u l=18.75u b=0
* rsil, +3100 ppm/K against rppd's +170 ppm/K: about a tenth of the upper leg, 2.6 kohm in four 0.5/46 um units
XS1 s1 s2 vss rsil w=0.5u l=46u b=0
XS2 s2 s3 vss rsil w=0.5u l=46u b=0
XS3 s3 s4 vss rsil w=0.5u l=46u b=0
XS4 s4 vcmref vss rsil w=0.5u l=46u b=0
XR6 vcmref n6 vss rppd w=1u l=20u b=0
XR7 n6 n7 vss rppd w=1u l=20u b=0
XR8 n7 n8 vss rppd w=1u l=20u b=0
XR9 n8 n9 vss rppd w=1u l=20u b=0
XR10 n9 n10 vss rppd w=1u l=20u b=0
XR11 n10 n11 vss rppd w=1u l=20u b=0
XR12 n11 n12 vss rppd w=1u l=20u b=0
XR13 n12 vss vss rppd w=1u l=20u b=0

.ends hakra_cmref
