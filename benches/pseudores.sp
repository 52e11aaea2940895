* HAKRA pseudo-resistor at its operating point
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the common mode, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* copies of one pair on the stage's own node voltages: the summing node at sum+ds, the output at out+dout
* The pair alone is copied, with its bias lines, rstb, the clamp line and the start-up window's swb, so that its
* current is read without the injector.
.param dr=1m dv=0.15
.subckt paircopy out sum nline nrep rstb clampb swb vdd ds=0 dout=0
eout out2 0 value={v(out)+dout}
esum sum2 0 value={v(sum)+ds}
enl nline2 0 nline 0 1
enr nrep2 0 nrep 0 1
erstb rstb2 0 rstb 0 1
ecl clampb2 0 clampb 0 1
esw swb2 0 swb 0 1
vam sum2 sum3 0
xc out2 sum3 vdd 0 nline2 nrep2 rstb2 clampb2 swb2 hakra_prpair
.ends paircopy
xp0 outn xdut.sump xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds=0 dout=0
xn0 outp xdut.sumn xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds=0 dout=0
xpu outn xdut.sump xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds={dr} dout=0
xnu outp xdut.sumn xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds={dr} dout=0
xpd outn xdut.sump xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds={-dr} dout=0
xnd outp xdut.sumn xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds={-dr} dout=0
xph outn xdut.sump xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds=0 dout={dv}
xnh outp xdut.sumn xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds=0 dout={dv}
xpl outn xdut.sump xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds=0 dout={-dv}
xnl outp xdut.sumn xdut.xfbnet.nline xdut.xfbnet.nrep xdut.rstb xdut.xfbnet.clampb xdut.xfbnet.swb vdd paircopy ds=0 dout={-dv}

* one copy of the whole network, with its own ipr sink, for the current into the summing nodes
.subckt netcopy ip in sp sn op on rstb ib vdd
evip ip2 0 ip 0 1
evin in2 0 in 0 1
esp sp2 0 sp 0 1
esn sn2 0 sn 0 1
eop op2 0 op 0 1
eon on2 0 on 0 1
erstb rstb2 0 rstb 0 1
eib ib2 0 ib 0 1
vamp sp2 sp3 0
vamn sn2 sn3 0
* the copy's own 1 uA sink, a copy of XNIP in the bias block (tests/test_bench_replicas.py holds them equal)
xsink ipr ib2 0 0 sg13_lv_nmos w=1.28u l=1u ng=1
xc ip2 in2 sp3 sn3 op2 on2 vdd 0 ipr rstb2 hakra_fbnet
.ends netcopy
xnet vinp vinn xdut.sump xdut.sumn outp outn xdut.rstb ib vdd netcopy

* gigaohm nodes: a gmin of 1e-12 would carry as much as the leakage
.option gmin=1e-15
* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}

.control
op
* the core may be the extracted netlist, whose devices are renumbered: the input pair's gate current is read
* by current balance, as the whole network's current into each summing node (the core draws nothing else there)
let igp = -i(v.xnet.vamp)
let ign = -i(v.xnet.vamn)

* voltage across each pair
let vap = v(outn)-v(xdut.sump)
let van = v(outp)-v(xdut.sumn)

* small-signal resistance of the pair alone from +-1 mV on the summing node
let rp = 2m/(i(v.xpu.vam)-i(v.xpd.vam))
let rn = 2m/(i(v.xnu.vam)-i(v.xnd.vam))

* current change with the output 150 mV above and below its operating point
let hp = abs(i(v.xph.vam)-i(v.xp0.vam))
let lp = abs(i(v.xpl.vam)-i(v.xp0.vam))
let hn = abs(i(v.xnh.vam)-i(v.xn0.vam))
let ln = abs(i(v.xnl.vam)-i(v.xn0.vam))

* the pair carries what everything else puts into the summing node: gate current less the injector
let inetp = i(v.xp0.vam)
let inetn = i(v.xn0.vam)

let r_mohm = min(rp, rn)/1e6
let v_across_mv = max(abs(vap), abs(van))*1e3
let i_gate_pa = max(igp, ign)*1e12
let i_net_pa = max(abs(inetp), abs(inetn))*1e12
let i150_pa = max(max(hp, lp), max(hn, ln))*1e12

* the gate line's start-up detector with the output 150 mV above and below: its node must stay near 0 V
let kick_hi = max(v(xph.xc.kick), v(xnh.xc.kick))
let kick_lo = max(v(xpl.xc.kick), v(xnl.xc.kick))
let kick150_mv = max(kick_hi, kick_lo)*1e3
print r_mohm v_across_mv i_gate_pa i_net_pa i150_pa kick150_mv
.endc
