* HAKRA feedback network with replica-biased pseudo-resistors
.subckt hakra_fbnet vinp vinn sump sumn outp outn vdd vss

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

* bias reference
* long PMOS at full gate drive: about 100 nA, mobility and threshold drifts partly cancel over temperature
XMB1 vn vss vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1
XMB2 vn vn vss vss sg13_lv_nmos w=2u l=2u ng=1
* one fifth into the PMOS reference for the copy sources
XMB3 vp vn vss vss sg13_lv_nmos w=0.4u l=2u ng=1
XMB4 vp vp vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* pseudo-resistor side p: outn to sump, common gate gp one replica Vsg below the midpoint xp
* 0.15u/10u each: 1/200 of the replica, about 50 pA when saturated
XMP1 outn gp xp xp sg13_lv_pmos w=0.15u l=10u ng=1
XMP2 sump gp xp xp sg13_lv_pmos w=0.15u l=10u ng=1
* midpoint copy: NMOS follower down to zp, matched diode back up to wp, so wp sits at xp
* follower and diode are one size (2/1 um) so that their Vgs cancel; 40 nA sink at zp, 20 nA source into wp
XMPF vdd xp zp vss sg13_lv_nmos w=2u l=1u ng=1
XMPD wp wp zp vss sg13_lv_nmos w=2u l=1u ng=1
XMPZ zp vn vss vss sg13_lv_nmos w=0.8u l=2u ng=1
XMPS wp vp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* replica, 1 nA from the 0.15u/30u sink
XMPR wp gp gp wp sg13_lv_pmos w=0.6u l=2u ng=1
XMPG gp vn vss vss sg13_lv_nmos w=0.15u l=30u ng=1

* pseudo-resistor side n: outp to sumn
XMN1 outp gn xn xn sg13_lv_pmos w=0.15u l=10u ng=1
XMN2 sumn gn xn xn sg13_lv_pmos w=0.15u l=10u ng=1
XMNF vdd xn zn vss sg13_lv_nmos w=2u l=1u ng=1
XMND wn wn zn vss sg13_lv_nmos w=2u l=1u ng=1
XMNZ zn vn vss vss sg13_lv_nmos w=0.8u l=2u ng=1
XMNS wn vp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMNR wn gn gn wn sg13_lv_pmos w=0.6u l=2u ng=1
XMNG gn vn vss vss sg13_lv_nmos w=0.15u l=30u ng=1

* gate-leakage injectors: inversion tunnelling from vdd, about 0.85 of the input pair's gate current at ff
XMIP sump vdd sump vss sg13_lv_nmos w=1.5u l=0.4u ng=1
XMIN sumn vdd sumn vss sg13_lv_nmos w=1.5u l=0.4u ng=1

* estimated bottom-plate (5% of the plate) and wiring loads
CBIP vinp vss 120f
CBIN vinn vss 120f
CBOP outp vss 15f
CBON outn vss 15f
CWSP sump vss 10f
CWSN sumn vss 10f
.ends hakra_fbnet
