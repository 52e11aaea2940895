* HAKRA model: drain-current noise of the input device and of one folding branch's loads

* terminal voltages, typical defaults; the model bench appends those of the corner
.param vd_xm1=0.35 vg_xm1=0.737 vs_xm1=0.2 vd_xm3=0.9 vg_xm3=0.6 vd_xm3c=0.9 vg_xm3c=0.7
.param vd_xm9=0.2 vg_xm9=0.5 vdd_level=1.2

* each drain sits at its voltage behind a 0 V sense source; hsense gives 1 V per A of drain current
* input device XM1
vd1 dd1 0 {vd_xm1}
vsense1 dd1 d1 0
vg1 g1 0 dc {vg_xm1} ac 1
vs1 s1 0 {vs_xm1}
xr1 d1 g1 s1 0 sg13_lv_nmos w=100u l=0.13u ng=10
hsense1 o1 0 vsense1 1

* fixed PMOS source XM3
vd3 dd3 0 {vd_xm3}
vsense3 dd3 d3 0
vg3 g3 0 dc {vg_xm3} ac 1
vsup3 s3 0 {vdd_level}
xr3 d3 g3 s3 s3 sg13_lv_pmos w=460u l=0.3u ng=50
hsense3 o3 0 vsense3 1

* CMFB PMOS source XM3C
vd3c dd3c 0 {vd_xm3c}
vsense3c dd3c d3c 0
vg3c g3c 0 dc {vg_xm3c} ac 1
vsup3c s3c 0 {vdd_level}
xr3c d3c g3c s3c s3c sg13_lv_pmos w=160u l=0.3u ng=16
hsense3c o3c 0 vsense3c 1

* NMOS sink XM9
vd9 dd9 0 {vd_xm9}
vsense9 dd9 d9 0
vg9 g9 0 dc {vg_xm9} ac 1
xr9 d9 g9 0 0 sg13_lv_nmos w=80u l=2u ng=8
hsense9 o9 0 vsense9 1

.control
set wr_singlescale
set wr_vecnames
op
let gm_xm1 = @n.xr1.nsg13_lv_nmos[gm]
let gm_xm3 = @n.xr3.nsg13_lv_pmos[gm]
let gm_xm3c = @n.xr3c.nsg13_lv_pmos[gm]
let gm_xm9 = @n.xr9.nsg13_lv_nmos[gm]
let id_xm1 = abs(i(vsense1))
print gm_xm1 gm_xm3 gm_xm3c gm_xm9 id_xm1

* one noise run a device; each leaves its spectrum in the plot before its totals
noise v(o1) vg1 dec 20 1k 20meg
setplot noise1
wrdata noise_xm1.txt onoise_spectrum
noise v(o3) vg3 dec 20 1k 20meg
setplot noise3
wrdata noise_xm3.txt onoise_spectrum
noise v(o3c) vg3c dec 20 1k 20meg
setplot noise5
wrdata noise_xm3c.txt onoise_spectrum
noise v(o9) vg9 dec 20 1k 20meg
setplot noise7
wrdata noise_xm9.txt onoise_spectrum
.endc
.end
