* HAKRA bias: cascode mirrors from the 20 uA bench current
.subckt hakra_bias vdd vss ibias vbp vbpc vbn0 vbnc vfref icmfb ipr

* master NMOS reference, one tail unit (1/50 of the tail's 1280 um); ibias is also the tail's gate line;
* every NMOS copy on ibias is drawn at the same density (25.6 um per 20 uA)
* the series resistor takes 30 to 35 mV off its VDS, which sits at 0.13 to 0.30 V over the corners; the tail's own
* VDS at idle runs from 0.13 V (ss_cold) to 0.41 V (ff_hot), so the copy is closest at tt and least close at ss_cold
* and ff_hot (tail 0.72 to 1.14 mA, opcheck on the extracted core)
XMNI nmi ibias vss vss sg13_lv_nmos w=25.6u l=1u ng=2
XRT ibias nmi vss rppd w=1u l=5.8u b=0

* fold reference: the boosters hold the fold nodes here. A PMOS in triode on top of the cascode-gate diode XMPD
* (a self-cascode): its drop follows the sources' saturation voltage with temperature and does not move with the
* resistor corner; L = 0.3 um as the sources; W = 2.8 um puts about 0.2 V under vdd at 125 C (the sources' 0.173 V
* of saturation voltage plus 30 mV) and 0.16 V at ss, -40 C, where the PMOS cascode needs the room at full scale
* (158 to 208 mV over the corners, schematic op). It needs no start-up device of its own: XNPD's current comes from
* the master diode, so XMF and XMPD cannot both rest off; the trickle XMSU starts the loop through vbp and vbnc
XMF vdd vbpc vfref vdd sg13_lv_pmos w=2.8u l=0.3u ng=1
* PMOS cascode gate: a diode matched to the reference cascode, below vfref, so the PMOS references see the fold nodes' VSD
XMPD vbpc vbpc vfref vdd sg13_lv_pmos w=20u l=0.3u ng=2
XNPD vbpc ibias vss vss sg13_lv_nmos w=25.6u l=1u ng=2

* PMOS reference, 1.1 units of the sources, so the fixed sources carry 23/1.1 x 20 uA, 460 uA at tt as measured
* (W/L 67 per 20 uA, weak inversion); cascoded on vbpc
XMPR npr vbp vdd vdd sg13_lv_pmos w=22u l=0.3u ng=2
XMPRC vbp vbpc npr vdd sg13_lv_pmos w=22u l=0.3u ng=2
* its NMOS feed is cascoded on vbnc, which puts it near the master's VDS
XNPRC vbp vbnc npr2 vss sg13_lv_nmos w=10u l=0.5u ng=1
XNPR npr2 ibias vss vss sg13_lv_nmos w=25.6u l=1u ng=2

* NMOS cascode gate: Vgs of a diode plus 20 uA x 14.5 kohm, which leaves the sinks about 0.3 V
XMP2 vbnc vbp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
XRNC vbnc nd2 vss rppd w=1u l=56u b=0
XMN2 nd2 nd2 vss vss sg13_lv_nmos w=6.4u l=1u ng=1
* start-up trickle, about 0.5 uA (L = 10 um, the model's longest): without it the loop through vbnc and vbp can rest at zero current
XMSU vbnc vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* sink reference, 1/6.5 of the sinks (126 uA in the output branches at tt, 111 to 147 uA over the corners); 2.5 kohm in series brings its VDS toward the sinks'
XMP5 np5 vbp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
XMP5C vbn0 vbpc np5 vdd sg13_lv_pmos w=20u l=0.3u ng=2
XRN0 vbn0 nn0 vss rppd w=1u l=9.6u b=0
XMN0 nn0 vbn0 vss vss sg13_lv_nmos w=12.3u l=2u ng=1

* 20 uA into the CMFB replica
XMP3 np3 vbp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
XMP3C icmfb vbpc np3 vdd sg13_lv_pmos w=20u l=0.3u ng=2

* 1 uA sink for the pseudo-resistor bias, 1/20 of a unit
XNIP ipr ibias vss vss sg13_lv_nmos w=1.28u l=1u ng=1

* decoupling: PMOS lines to vdd, NMOS lines to vss; long L for low gate leakage
XDP1 vdd vbp vdd vdd sg13_lv_pmos w=40u l=10u ng=4
XDP2 vdd vbpc vdd vdd sg13_lv_pmos w=40u l=10u ng=4
XDP3 vdd vfref vdd vdd sg13_lv_pmos w=40u l=10u ng=4
XDN1 vss ibias vss vss sg13_lv_nmos w=40u l=10u ng=4
XDN2 vss vbnc vss vss sg13_lv_nmos w=40u l=10u ng=4
XDN3 vss vbn0 vss vss sg13_lv_nmos w=40u l=10u ng=4
.ends hakra_bias
