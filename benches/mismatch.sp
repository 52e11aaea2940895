* HAKRA mismatch sample: output common-mode error and supply rejection at 1 MHz
.include ../spice/hakra.spice

* supply with AC for the rejection run, bench current
vdd vdd 0 dc {vdd} ac 0
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the common mode; AC for the gain run
.param vcm={0.614*vdd}
vsp sp 0 dc {vcm} ac 0
vsn sn 0 dc {vcm} ac 0
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
save outp outn vdd
op
let vocm_err_mv = 1000*((v(outp)+v(outn))/2-0.614*v(vdd))
* differential output offset at idle (the specification sets no limit; printed for the datasheet)
let vod_offset_mv = 1000*(v(outp)-v(outn))
* the branch currents are read by opcheck: the extracted core's devices are renumbered
print vocm_err_mv vod_offset_mv

* ripple on vdd: differential output
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let a_supply = mag(v(outp)-v(outn))

* differential input: gain
alter @vdd[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 1meg 1meg
let a_signal = mag(v(outp)-v(outn))

* input-referred rejection
let psrr_db = 20*log10(a_signal/ac1.a_supply)
print psrr_db
.endc
