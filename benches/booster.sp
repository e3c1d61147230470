SUBIN booster in its own local loop

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* bias diode as in the ota
IB VDD IBIAS 50u
XMB IBIAS IBIAS 0 0 sg13_lv_nmos w=2.5u l=0.3u ng=1 m=1

VREF REF 0 {vdd - 0.2}

* the ota's PMOS cascode, fed with the folding node's current, drain held
* at the output common mode; the AC current goes into the folding node
IIN VDD IN dc 220u ac 1m
XMC DRN OUT IN VDD sg13_lv_pmos w=100u l=0.13u ng=20 m=1
VDRN DRN 0 0.6

XDUT IN REF OUT IBIAS VDDB 0 booster

.save v(IN) v(REF) v(OUT) i(VDDB)

.control
op
let booster_ua = -1e6*i(VDDB)
let in_ref_mv = 1e3*(v(IN) - v(REF))
print booster_ua in_ref_mv

ac dec 50 10k 100G
let gain_db = db(v(OUT)/v(IN))
meas ac booster_gain_db find gain_db at=1e6
meas ac ugf when gain_db=0 fall=1
let booster_ugf_ghz = 1e-9*ugf
print booster_ugf_ghz
.endc
.end
