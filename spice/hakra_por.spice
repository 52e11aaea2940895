* HAKRA power-on pulse
* rst is high (rstb low) until VDD has passed the detector's trip and the RC timer has run out. Released, the
* detector holds its state until VDD falls below the re-arm level, about 0.7 of the trip, and then starts over.
.subckt hakra_por vdd vss rst rstb

* supply detector: the tap sits near 0.5 VDD and trips XMD near 0.88 V at typical (0.75 to 1.08 V over the corners, the
* crossings and the mixed corners sf and fs, and up to 1.097 V under mismatch at ss, -40 C: doc/por_trip.md).
* The upper leg and the load XRL are rhigh, the lower leg is mostly rppd: when rhigh falls (hot, low corner) the
* load current rises and lifts XMD's gate voltage at the trip, and the tap ratio rises by about as much, so the two cancel.
XRA vdd tap vss rhigh w=0.5u l=364u b=0
* rppd 0.87 Mohm plus rhigh 0.22 Mohm (1.1 Mohm in all, 0.55 uA): the rhigh share trims how strongly the ratio follows rhigh
XRB tap tb vss rppd w=0.5u l=1545u b=0
XRC tb te vss rhigh w=0.5u l=74u b=0

* hysteresis: released (n2 low), XRE's 0.88 Mohm joins the lower leg and lifts the tap ratio from 0.47 to 0.62 (op
* at tt), so the detector lets go again only when VDD falls to 0.67 to 0.74 of its trip, 0.53 to 0.75 V over the
* corners, crossings, sf, fs and mismatch (doc/por_trip.md). rppd like most of the lower leg, so that the step in
* ratio hardly moves with the passives' corner or temperature
XRE te vss vss rppd w=0.5u l=1700u b=0
* 1/0.13 um: in reset its gate is at VDD, 0.75 V or more at the trip, and it is a small fraction of the lower leg,
* so the trip stays where it was; wider, it leaks into XRE when off at 125 C
XMS te n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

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

* output: rstb is low while the timer is above the first gate's threshold or the detector holds.
* n1 is NOR(timer, hold), so that a re-arm sets rst at once instead of after XMH has recharged 0.9 pF from below
* vss (XCT carries the timer down with a falling VDD), which takes microseconds at 0.5 V, slow, -40 C. XO1Q is
* wide so that XO1P, as long as XO1N, still sets the timer's threshold
XO1P n1 timer o1 vdd sg13_lv_pmos w=0.5u l=1u ng=1
XO1Q o1 hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XO1N n1 timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XO1M n1 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XO2P n2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XO2N n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XO3P rstb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* XO3N and XO4P wide: after a re-arm at 0.5 V, slow, -40 C they turn rstb and rst over against the 40 fF below
* within the dip's first microsecond
XO3N rstb n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XO4P rst rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XO4N rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* while VDD ramps below the devices' thresholds, 40 fF from vdd keeps rst near VDD and 40 fF to vss keeps rstb low
XCK1 vdd rst cap_cmim w=5.2u l=5.2u
XCK2 rstb vss cap_cmim w=5.2u l=5.2u
.ends hakra_por
