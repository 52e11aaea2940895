* HAKRA feedback network with replica-biased pseudo-resistors and gate-current injectors

* pseudo-resistor pair with its own midpoint-tracking gate bias
.subckt hakra_prpair out sum vdd vss nline rstb

* the pair: 0.15/10 um, wells on VDD; the body effect lifts |Vt| so that the replica diode below keeps
* 0.09 V or more across it at fast and hot, and no well junction loads the midpoint or the summing node
XPA out gate mid vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPB sum gate mid vdd sg13_lv_pmos w=0.15u l=10u ng=1

* midpoint copy: NMOS follower down to shift, matched diode back up to copy, so copy sits at mid;
* a PMOS mirror gives the diode the follower's own current, so their Vgs cancel at every corner
* (the replica takes 10 nA of the diode's 50 nA: copy sits a few mV below mid)
XF nfd mid shift vss sg13_lv_nmos w=0.5u l=1u ng=1
XFP nfd nfd vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XDP copy nfd vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XD copy copy shift vss sg13_lv_nmos w=0.5u l=1u ng=1
* 100 nA sink for follower and diode: ten fingers of the sink-line device
XZ shift nline vss vss sg13_lv_nmos w=1.5u l=10u ng=10

* replica: 250 fingers of the pair device as a diode from copy, 10 nA, 40 pA a finger, so the pair carries
* at most about 40 pA (about 1.3 Gohm at zero bias, tt); bulk on VDD as the pair's
XR gate gate copy vdd sg13_lv_pmos w=37.5u l=10u ng=250
* 10 nA: one finger of the sink line, L = 10 um (the model's longest) so that its long channel keeps the copy within 25 % at
* fast and hot, where the diode has 0.1 V and this device 0.7 V
XK gate nline vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* power-on switch: ties the summing node to its output while rstb is low, so that the stage starts as a
* unity-gain buffer at the output common mode (0.6 to 2.8 uA with 0.1 V across; the stage is ready 0.1 to 1.7 us
* after VDD reaches 90 %). Released, its gate is
* on VDD, 0.45 V beyond cutoff. Minimum width, well on VDD like the pair's: at 125 C this kit's p+ junctions
* leak about 100 pA per um2, so its drain is kept as small as the pair's and at a fixed reverse bias
XRS sum rstb out vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* 0.5 pF on the midpoint: after a 150 mV output step the device on the output side charges the midpoint with
* nA, faster than the replica lets the gate line follow; this keeps the midpoint, and so the summing-node side,
* within a few mV for the 200 ns that settling is read over (without it, 0.3 mV of droop at tt)
XCM mid vss cap_cmim w=18.3u l=18.3u
.ends hakra_prpair

.subckt hakra_fbnet vinp vinn sump sumn outp outn vdd vss ipr rstb

* Cin side p: 8 units of 0.3 pF, bottom plates on the driven input
XCIP1 sump vinp cap_cmim w=14.1u l=14.1u
XCIP2 sump vinp cap_cmim w=14.1u l=14.1u
XCIP3 sump vinp cap_cmim w=14.1u l=14.1u
XCIP4 sump vinp cap_cmim w=14.1u l=14.1u
XCIP5 sump vinp cap_cmim w=14.1u l=14.1u
XCIP6 sump vinp cap_cmim w=14.1u l=14.1u
XCIP7 sump vinp cap_cmim w=14.1u l=14.1u
XCIP8 sump vinp cap_cmim w=14.1u l=14.1u

* Cin side n
XCIN1 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN2 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN3 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN4 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN5 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN6 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN7 sumn vinn cap_cmim w=14.1u l=14.1u
XCIN8 sumn vinn cap_cmim w=14.1u l=14.1u

* Cf, one unit each, bottom plate on the output; side p closes from sump to outn
XCFP sump outn cap_cmim w=14.1u l=14.1u
XCFN sumn outp cap_cmim w=14.1u l=14.1u

* bias line from the 1 uA of ipr
* ipr diode: 20 fingers, so a one-finger copy is a unit of 50 nA
XPL ipr ipr vdd vdd sg13_lv_pmos w=10u l=1u ng=20
* two units (100 nA) into the sink-line diode: ten fingers of 0.15/10 um, 10 nA a finger; long and narrow,
* because this kit's lv NMOS passes nA per square at zero VGS at fast and hot
XPN nline ipr vdd vdd sg13_lv_pmos w=1u l=1u ng=2
XNL nline nline vss vss sg13_lv_nmos w=1.5u l=10u ng=10

* pseudo-resistor pairs; side p from outn to sump
XPRP outn sump vdd vss nline rstb hakra_prpair
XPRN outp sumn vdd vss nline rstb hakra_prpair

* gate-current injectors: a PMOS with its gate on the summing node and source, drain and well on VDD is
* inverted by 0.386 VDD, about the input pair's VGS, and its gate tunnelling flows into the node, against the
* input pair's, which flows out; no junction touches the node. 7.5 um of L = 0.13 um returns 0.2 (ss, -40 C)
* to 1.4 (ff, 125 C) times the pair's gate current, which leaves at most about 13 pA for the pseudo-resistor
XIJP vdd sump vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
XIJN vdd sumn vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* estimated bottom-plate (5% of the plate) and wiring loads
CBIP vinp vss 120f
CBIN vinn vss 120f
CBOP outp vss 15f
CBON outn vss 15f
CWSP sump vss 10f
CWSN sumn vss 10f
.ends hakra_fbnet
