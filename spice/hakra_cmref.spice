* HAKRA common-mode reference: rppd divider, 8 units below the tap and 5 slightly longer above it
.subckt hakra_cmref vdd vss vcmref

* 13 units of about 5.2 kohm, 18 uA at 1.2 V; the tap sits 8 units above vss. The 5 upper units are 20.4 um,
* not 20 um: the tap at 0.6107 VDD, not 8/13 = 0.6154 VDD, takes out the CMFB loop's systematic +4 mV (mismatch
* bench without mismatch, every corner) and the ratio's +1.7 mV; the output CM then sits within 0.5 mV of 0.614 VDD
XR1 vdd n1 vss rppd w=1u l=20.4u b=0
XR2 n1 n2 vss rppd w=1u l=20.4u b=0
XR3 n2 n3 vss rppd w=1u l=20.4u b=0
XR4 n3 n4 vss rppd w=1u l=20.4u b=0
XR5 n4 vcmref vss rppd w=1u l=20.4u b=0
XR6 vcmref n6 vss rppd w=1u l=20u b=0
XR7 n6 n7 vss rppd w=1u l=20u b=0
XR8 n7 n8 vss rppd w=1u l=20u b=0
XR9 n8 n9 vss rppd w=1u l=20u b=0
XR10 n9 n10 vss rppd w=1u l=20u b=0
XR11 n10 n11 vss rppd w=1u l=20u b=0
XR12 n11 n12 vss rppd w=1u l=20u b=0
XR13 n12 vss vss rppd w=1u l=20u b=0

.ends hakra_cmref
