* HAKRA input-referred noise, 1 kHz to 20 MHz
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* one differential source split about the common mode; the 500 ohm source resistors are noiseless
.param vcm={0.614*vdd}
vdiff d 0 dc 0 ac 1
vcmsrc cm 0 {vcm}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp vinp 500 noisy=0
rsn sn vinn 500 noisy=0

* 1 kohm at the bench temperature, the source resistors' own share
vref r0 0 dc 0 ac 1
rref r0 r1 1k
rrefload r1 0 1e12 noisy=0

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
noise v(outp,outn) vdiff dec 20 1k 20meg
setplot noise2
let vn_uvrms = 1e6*inoise_total
let vout_uvrms = 1e6*onoise_total
print vn_uvrms vout_uvrms

* source resistors alone, printed apart
noise v(r1) vref dec 20 1k 20meg
setplot noise4
let vn_source_uvrms = 1e6*inoise_total
print vn_source_uvrms
.endc
