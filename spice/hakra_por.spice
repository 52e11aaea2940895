* HAKRA power-on pulse
* rst is high (rstb low) until VDD has passed the detector's trip and the RC timer has run out.
.subckt hakra_por vdd vss rst rstb

* supply detector: the tap sits near 0.5 VDD and trips XMD near 0.88 V at typical (0.76 to 1.08 V over the corners, the
* crossings and the mixed corners sf and fs, and up to 1.095 V under mismatch at ss, -40 C: doc/por_trip.md).
* The upper leg and the load XRL are rhigh, the lower leg is mostly rppd: when rhigh falls (hot, low corner) the
* load current rises and lifts XMD's gate voltage at the trip, and the tap ratio rises by about as much, so the two cancel.
XRA vdd tap vss rhigh w=0.5u l=364u b=0
* rppd 0.87 Mohm plus rhigh 0.22 Mohm (1.1 Mohm in all, 0.55 uA): the rhigh share trims how strongly the ratio follows rhigh
XRB tap tb vss rppd w=0.5u l=1545u b=0
XRC tb vss vss rhigh w=0.5u l=74u b=0
* load 2.4 Mohm: about 0.2 uA at the trip and 0.5 uA after it, which puts XMD near its zero-tempco density
XRL vdd det vss rhigh w=0.5u l=819u b=0
* W/L 1/36: long for a small current at zero tempco and low mismatch; two 0.5/9 um in series, as the model
* is fitted up to L = 10 um
XMD det tap dm vss sg13_lv_nmos w=0.5u l=9u ng=1
XMD2 dm tap vss vss sg13_lv_nmos w=0.5u l=9u ng=1

* three inverters square up the detector: holdb is low until VDD passes the trip
XU1P up det vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XU1N up det vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XU2P hold up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU2N hold up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3P holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XU3N holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* timer: held at VDD until the trip, then 3.2 Mohm discharges 0.9 pF to vss; about 3 us to the first inverter's
* threshold, so that fast and hot (rhigh 40% low) still holds 1 us past 90% VDD and slow and cold stays within
* 6 us. Released, the timer rests at vss, the level every node tends to when a DC solver adds conductance to ground,
* so the operating point never has to pass through a reset
XRT timer vss vss rhigh w=0.5u l=1080u b=0
XCT vdd timer cap_cmim w=24.5u l=24.5u
XMH timer holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output: rstb is low while the timer is above the first inverter's threshold
XO1P n1 timer vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XO1N n1 timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XO2P n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XO2N n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XO3P rstb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XO3N rstb n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XO4P rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XO4N rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* while VDD ramps below the devices' thresholds, 40 fF from vdd keeps rst near VDD and 40 fF to vss keeps rstb low
XCK1 vdd rst cap_cmim w=5.2u l=5.2u
XCK2 rstb vss cap_cmim w=5.2u l=5.2u
.ends hakra_por
