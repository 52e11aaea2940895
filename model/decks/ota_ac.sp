* HAKRA model: the OTA's gain and the feedback network in the closed stage, at two loads

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the common mode, differential AC, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
save outp outn vinp vinn sp sn xdut.sump xdut.sumn

* bench load
ac dec 40 10k 3g
let vod = v(outp)-v(outn)
let vxd = v(xdut.sump)-v(xdut.sumn)
let vid = v(vinp)-v(vinn)
let isrc = (v(sp)-v(vinp))/500
wrdata ac_light.txt real(vod) imag(vod) real(vxd) imag(vxd) real(vid) imag(vid) real(isrc) imag(isrc)

* one picofarad more on each side
alter cl1 3p
alter cl2 3p
ac dec 40 10k 3g
let vod = v(outp)-v(outn)
let vxd = v(xdut.sump)-v(xdut.sumn)
let vid = v(vinp)-v(vinn)
let isrc = (v(sp)-v(vinp))/500
wrdata ac_heavy.txt real(vod) imag(vod) real(vxd) imag(vxd) real(vid) imag(vid) real(isrc) imag(isrc)
.endc
.end
