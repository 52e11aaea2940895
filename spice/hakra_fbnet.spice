* HAKRA feedback network with replica-biased pseudo-resistors and gate-current injectors

* pseudo-resistor pair with its own midpoint-tracking gate bias
.subckt hakra_prpair out sum vdd vss nline nrep rstb clampb swb

* the pair: 0.15/10 um, wells on VDD; the body effect lifts |Vt| so that the replica diode below keeps
* 0.09 V or more across it at fast and hot, and no well junction loads the midpoint or the summing node
XPA out gate mid vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPB sum gate mid vdd sg13_lv_pmos w=0.15u l=10u ng=1

* midpoint copy: NMOS follower down to shift, matched diode back up to copy, PMOS mirror between them.
* Drawn at 2/4 and 4/4 um, four times the area of the first cut, so that copy - mid stays within a few mV
* under mismatch; every mV there moves the pair's gate drive directly
XF nfd mid shift vss sg13_lv_nmos w=2u l=4u ng=1
XFP nfd nfd vdd vdd sg13_lv_pmos w=4u l=4u ng=1
XDP copy nfd vdd vdd sg13_lv_pmos w=4u l=4u ng=1
XD copy copy shift vss sg13_lv_nmos w=2u l=4u ng=1
* sink for follower and diode, ten fingers of the sink-line device: 43 nA (ss, -40 C), 73 nA (tt) to 140 nA
* (ff, 125 C), op of the openloop deck
XZ shift nline vss vss sg13_lv_nmos w=1.5u l=10u ng=10

* replica: 250 fingers of the pair device as a diode from copy; bulk on VDD as the pair's
XR gate gate copy vdd sg13_lv_pmos w=37.5u l=10u ng=250
* replica current: one finger of the nrep line, ten times the line's current
XK gate nrep vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* take the replica's current out of the follower's side as well, so that the diode carries the follower's
* own current (copy = mid without the few-mV pull of the replica) and the copy never runs without current
XKC nfd nrep vss vss sg13_lv_nmos w=0.15u l=10u ng=1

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

* start-up of the pair. XR's 375 um2 gate sits on the well, so a fast VDD ramp lifts the gate line with VDD, and with
* the midpoint low the follower is off and the copy sits near 0.1 V; the gate line then stays high, the pair stays
* off and nothing but leakage lifts the midpoint. On a slow ramp the output common mode keeps rising with VDD after
* the power-on release, faster than the pairs lift the summing nodes. The kick node rises when the midpoint sits
* several tenths of a volt below the output (XSD) or, within the start-up window after a VDD ramp, when the
* common-mode clamp has fired (XSQ, swb low); one sink-line finger (XSK) holds it at 0 V otherwise. Kicked, the gate
* line is pulled to the copy (XSG) and to vss (XSV), so the pair conducts and the midpoint follows the output. All
* devices 0.15/10 um, the pair's own, so that each detector and pull is weak beside the stage's nA nodes. Each
* path is in series with a detector that stays off within full scale: the midpoint sees only XSD's gate, and with
* the output 150 mV above or below its rest the kick node stays near 0 V (pseudores, kick150_mv)
XSD kick mid out vdd sg13_lv_pmos w=0.15u l=10u ng=1
XSK kick nline vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XSG gate kick copy vss sg13_lv_nmos w=0.15u l=10u ng=1
XSQ kick swb out vdd sg13_lv_pmos w=0.15u l=10u ng=1
XSV gate kick vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* window switch: ties the summing node to its output while swb is low (start-up window open and clamp fired), so
* that after a slow ramp the summing nodes catch up with the output common mode. Its gate is on VDD otherwise, like
* XRS's once released; minimum width for the same reason as XRS, L 0.5 um for a lower off current than XRS's
XRW sum swb out vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* clamp pull-down on the copy: with the clamp line low it draws current out of the copy, so the copy and the gate
* line fall and the pair conducts more. One finger of the pair's size. A PMOS because an lv NMOS passes nA at zero
* VGS at fast and hot, an eighth of the replica's current; at the operating point its gate sits 0.38 to 0.46 V above
* its source and it carries under 1 fA (pseudores op, five corners)
XCL vss clampb copy vdd sg13_lv_pmos w=0.15u l=10u ng=1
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
XPRP outn sump vdd vss nline nrep rstb clampb swb hakra_prpair

* start-up window: hold is coupled to VDD by XCH and drained by a four-device stack of the sink line (1 to 4 nA),
* so a VDD ramp leaves it high for tens of us after VDD has settled. In DC it has no path but the stack, so it rests
* at 0 V and holdb at VDD. sw follows hold through XTP while the clamp line is low and the window open, and is held
* at 0 V by XTN (clamp off) or XTD (window closed) otherwise; swb = not sw opens the pairs' window paths (XSQ, XRW).
* Every node of this logic is driven in every state: two off devices in series would leave a node that ngspice's
* gmin steps cannot place at -40 C. Logic devices 0.15/1 um: small gates on hold, whose only drain is the stack
XHN1 hold nline hn1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XHN2 hn1 nline hn2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XHN3 hn2 nline hn3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XHN4 hn3 nline vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XCH vdd hold cap_cmim w=14.1u l=14.1u
XWP holdb hold vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XWN holdb hold vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XTP sw clampb hold vdd sg13_lv_pmos w=0.15u l=1u ng=1
XTN sw clampb vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XTD sw holdb vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XIP swb sw vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XIN swb sw vss vss sg13_lv_nmos w=0.15u l=1u ng=1

XPRN outp sumn vdd vss nline nrep rstb clampb swb hakra_prpair

* common-mode clamp. The pairs saturate near 20 pA at ss, -40 C (pseudores). A larger pull on both summing nodes,
* such as a DC solver's gmin steps near 1e-12 S, leaves them at the input pair's cutoff with both outputs high, and
* ngspice's stepping stalls there. When both outputs sit about 40 mV (-40 C) to 70 mV (125 C) above the summing nodes
* (the clamp alone, swept at the five corners), the clamp line falls and both pairs are driven harder until the
* summing nodes are back. At the operating point the outputs sit within 20 mV of the summing nodes or below them
* (pseudores; op of the mismatch decks, 20 samples a corner), and in a differential swing one output lies below
* them, so the clamp stays off
* tail: four fingers of the sink-line device, four tenths of XZ's 43 to 140 nA (openloop op), which keeps the
* pair in weak inversion at every corner
XST ct nline vss vss sg13_lv_nmos w=0.6u l=10u ng=4
* summing-node side: one 0.5/1 um device per summing node; its gate passes femtoamperes (pseudores op)
XSP cm sump ct vss sg13_lv_nmos w=0.5u l=1u ng=1
XSN cm sumn ct vss sg13_lv_nmos w=0.5u l=1u ng=1
* output side: two stacks of four of the same device, gates alternating on outp and outn, drains on VDD. A stack
* conducts as a quarter of one device and as its lower output, so the summing-node side keeps most of the tail
* until both outputs are up; the second stack swaps the order, so that neither output is favoured
XSA1 ca1 outp ct vss sg13_lv_nmos w=0.5u l=1u ng=1
XSA2 ca2 outn ca1 vss sg13_lv_nmos w=0.5u l=1u ng=1
XSA3 ca3 outp ca2 vss sg13_lv_nmos w=0.5u l=1u ng=1
XSA4 vdd outn ca3 vss sg13_lv_nmos w=0.5u l=1u ng=1
XSB1 cb1 outn ct vss sg13_lv_nmos w=0.5u l=1u ng=1
XSB2 cb2 outp cb1 vss sg13_lv_nmos w=0.5u l=1u ng=1
XSB3 cb3 outn cb2 vss sg13_lv_nmos w=0.5u l=1u ng=1
XSB4 vdd outp cb3 vss sg13_lv_nmos w=0.5u l=1u ng=1
* summing-node side's current onto the clamp line, 1:1, 0.5/2 um for tens of nA
XSM cm cm vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XSC clampb cm vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
* reference: two fingers of the sink-line device, half the tail; the line falls once the summing-node side carries less
XSR clampb nline vss vss sg13_lv_nmos w=0.3u l=10u ng=2

* replica line. The midpoint's two p+ sources leak about 5 pA each at 125 C (well 0.44 V above them)
* into a pair that saturates near 30 pA; a constant replica current large enough for 125 C would take the
* pair under 610 Mohm at -40 C. So the line carries a part of the sink line's current plus the leakage
* of dummy p+ diffusions in a well on VDD, and its diode is ten sink-line devices in series, so that each
* one-finger copy (XK, XKC) carries about ten times the line. Replica current XK at the corners (op in
* openloop's deck at the nominal corners): 4.6 nA (ss, -40 C), 7.9 nA (tt), 8.5 nA (ff, -40 C),
* 17 nA (ss, 125 C), 30 nA (ff, 125 C)
* a tenth of one sink-line finger through a 10:1 PMOS mirror, 0.45 to 1.45 nA
XLB pb nline vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XLP pb pb vdd vdd sg13_lv_pmos w=1.5u l=10u ng=10
XLQ nrep pb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* dummy diffusions: 40 of the pair's 0.15 um width, gate and both sides on the line; at 125 C they
* add 0.8 nA (ss) to 1.2 nA (ff) to the mirror's share, femtoamperes at -40 C
XLK nrep nrep nrep vdd sg13_lv_pmos w=6u l=0.13u ng=40
* line diode: ten 0.15/10 um in series, a 0.15/100 um device, which keeps 0.14 V or more across it at
* fast and hot, where one finger would sit near the zero-VGS current of this kit's lv NMOS
XLD1 nrep nrep nl1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD2 nl1 nrep nl2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD3 nl2 nrep nl3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD4 nl3 nrep nl4 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD5 nl4 nrep nl5 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD6 nl5 nrep nl6 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD7 nl6 nrep nl7 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD8 nl7 nrep nl8 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD9 nl8 nrep nl9 vss sg13_lv_nmos w=0.15u l=10u ng=1
XLD10 nl9 nrep vss vss sg13_lv_nmos w=0.15u l=10u ng=1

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
