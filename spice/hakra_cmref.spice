* HAKRA common-mode reference: rppd divider, 8 units below the tap and 5 slightly longer above it
.subckt hakra_cmref vdd vss vcmref

* 13 units 1 um wide; the tap sits 8 units above vss. The 5 upper units are 21.3 um,
* not 20 um: the tap at 0.600 VDD, not 8/13 = 0.615 VDD, sets the output CM about 12 mV under 0.614 VDD at
* 1.14 V. At 125 C, slow, the top of full scale runs the PMOS cascode into triode and the settling tail grows
* with the output's top; a mismatch sample with +11 mV of differential offset settled in 66 ns at the centred
* CM and in 56 ns with it 12 mV lower (step, ss_hot, sample 10). The bottom of the swing and the tail have room
* for it (headroom bench at ss_cold)
XR1 vdd n1 vss rppd w=1u l=21.3u b=0
XR2 n1 n2 vss rppd w=1u l=21.3u b=0
XR3 n2 n3 vss rppd w=1u l=21.3u b=0
XR4 n3 n4 vss rppd w=1u l=21.3u b=0
XR5 n4 vcmref vss rppd w=1u l=21.3u b=0
XR6 vcmref n6 vss rppd w=1u l=20u b=0
XR7 n6 n7 vss rppd w=1u l=20u b=0
XR8 n7 n8 vss rppd w=1u l=20u b=0
XR9 n8 n9 vss rppd w=1u l=20u b=0
XR10 n9 n10 vss rppd w=1u l=20u b=0
XR11 n10 n11 vss rppd w=1u l=20u b=0
XR12 n11 n12 vss rppd w=1u l=20u b=0
XR13 n12 vss vss rppd w=1u l=20u b=0

.ends hakra_cmref
