* HAKRA lowest VDD at which the stage holds its output common mode (outside CI, tools/crossings.py)
.include ../spice/hakra.spice

* VDD swept from 0.6 V to its top; bench current 20 uA
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at 0.614 of the swept VDD, 500 ohm per side
bsp sp 0 v={0.614*v(vdd)}
rsp sp vinp 500
rsn sp vinn 500

* gigaohm nodes
.option gmin=1e-15

.control
dc vdd 0.6 1.26 0.005
let err = abs((v(outp)+v(outn))/2-0.614*v(vdd))
* the last time the output CM error crosses 30 mV on the way up; 0.6 if it is inside from the start
meas dc e_start find err at=0.6
if e_start < 0.03
  meas dc v_low find v(vdd) at=0.6
else
  meas dc v_low when err=0.03 cross=last
end
let vdd_cm_ok_v = v_low
print vdd_cm_ok_v
.endc
