keel_iref supply bench: current from VDD at mid code, OUT held at 1.0 V

Vdd vdd 0 {vdd}
Vout out 0 1.0
Xdut vdd 0 out 0 0 0 0 vdd keel_iref

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vdd)
let iout_ua = 1e6 * i(vout)
let va_v = v(xdut.a)
print idd_ua
print iout_ua
print va_v
.endc

.end
