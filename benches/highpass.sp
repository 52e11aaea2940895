* HAKRA high-pass corner of the closed stage, set by each pseudo-resistor pair across its feedback capacitor
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the common mode with a differential AC signal, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* gigaohm nodes: a gmin of 1e-12 would carry as much as the pseudo-resistors
.option gmin=1e-15
* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}

.control
ac dec 20 0.1 1e6
let g = abs(v(outp)-v(outn))
* mid-band gain at 100 kHz, and the frequency below it where the gain is 3 dB down
meas ac g_mid find g at=1e5
let g_3db = g_mid/sqrt(2)
meas ac f_hp when g=g_3db rise=1
let f_hp_hz = f_hp
let gain_mid = g_mid
print f_hp_hz gain_mid
.endc
