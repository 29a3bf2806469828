keel_iref psrr bench: 1 V AC on VDD at the corner's supply and mid code, OUT held at 1.0 V

* TRIM4 is tied to VDD, so the trim inputs that are set carry the ripple too.

Vdd vdd 0 dc {vdd} ac 1
Vout out 0 1.0
Xdut vdd 0 out 0 0 0 0 vdd keel_iref

.control
set num_threads=1
let out_ua = 0
let va_v = 0
let psrr_1mhz_db = 0
op
let out_ua = 1e6 * i(vout)
let va_v = v(xdut.a)
ac lin 1 1meg 1meg
let ripple_ua = 1e6 * mag(i(vout))
.include psrr.ctl
let psrr_1mhz_db = psrr_db
print psrr_1mhz_db
print out_ua
print va_v
.endc

.end
