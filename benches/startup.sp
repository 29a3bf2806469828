keel_iref startup bench: supply ramps of 1 us and 1 ms, and the zero-current state released with the supply up

* The switch holds G at VDD through the first 3 us of the zero-state run, with
* the supply ramped up in the first 1 us, and then lets go. Holding the net is
* steadier than an .ic of it: an operating point with G forced to VDD did not
* converge at ss_cold. The switch and the clamp of OUT live in this bench only.
* Gear and a reltol of 1e-5. With 1e-3 four of the 40 mismatch samples at
* -40 C stopped in the slow ramp on a time step too small in the npn13G2
* units. Without a capacitor on the gate line the loop turns on faster as VDD
* passes 1.0 V in the slow ramp, and with 1e-4 two to six of the 47 runs
* stopped there, whatever the longest step (50 or 100 ns), gmin or abstol.
* gmin of 1e-13 and abstol of 1e-14 stay, since the currents there are
* picoamperes. The smaller reltol costs about a quarter more CPU time.
.param ramp_s=1u hold_v=1 release_s=3u supply_dc={vdd}
.option method=gear reltol=1e-5 gmin=1e-13 abstol=1e-14
Vdd vdd 0 dc {supply_dc} pwl(0 0 {ramp_s} {vdd})

* OUT is held at 1.0 V, and during a ramp at VDD - 1.0 V down to 0 V, so that it
* stays inside its compliance range. Both corners are rounded by about 10 mV to
* give the solver no kink, which leaves OUT within 0.2 mV of 1.0 V from 2.5 V up.
.func softmin(a, b) {0.5 * (a + b - sqrt((a - b) * (a - b) + 4e-4))}
.func softmax(a, b) {0.5 * (a + b + sqrt((a - b) * (a - b) + 4e-4))}
Bclamp clamp 0 V = softmax(0, softmin(1.0, v(vdd) - 1.0))
Vout out clamp 0
Xdut vdd 0 out 0 0 0 0 vdd keel_iref
Vhold hold 0 dc 0 pwl(0 {hold_v} {release_s} {hold_v} {release_s + 10n} 0)
Shold xdut.g vdd hold 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)

* the band's centre is solved with A started near Vbe
.nodeset v(xdut.a)=0.68

* replica of the pull device, biased from the probed PULLG and G; its channel
* current is read, since rshunt also draws a few pA from the drain source
* The replica is written from design/sizing.json by `power-keel netlist`, so
* that it follows the design's pull device. A missing file fails the run.
Vpull_gate pull_gate 0 0
Vpull_drain pull_drain 0 0
.include $ROOT/netlist/pull_replica.spice

.control
set num_threads=1

* Every figure is made before the first analysis, so it sits in the const
* plot and stays in reach after each analysis opens a plot of its own.
let target_ua = 0
let va_v = 0
let pull_na = 0
let zero_settle_us = 0
let fast_settle_us = 0
let slow_settle_us = 0
let settle_us = 0
let from_us = 0
let to_us = 0
let ramp_vce_max_v = 0
let peak_v = 0

* settled state, the band's centre
op
let target_ua = 1e6 * i(vout)
let va_v = v(xdut.a)
alter vpull_gate dc = v(xdut.pullg)
alter vpull_drain dc = v(xdut.g)
op
let pull_na = 1e9 * @n.xpull_1.nsg13_hv_nmos[ids]

* zero-current state with the supply up, released at 3 us
alterparam supply_dc = 0
reset
tran 20n 33u 0 10n
let out_ua = 1e6 * i(vout)
let from_us = 3
let to_us = 33
.include settle.ctl
let zero_settle_us = unsettled_us
.include ramp.ctl

* fast ramp
alterparam hold_v = 0
reset
tran 20n 31u 0 10n
let out_ua = 1e6 * i(vout)
let from_us = 1
let to_us = 31
.include settle.ctl
let fast_settle_us = unsettled_us
.include ramp.ctl

* slow ramp
* The longest step is 100 ns, because with 500 ns or 1 us the slow ramp
* stopped on a time step too small in the npn13G2 units at most corners.
alterparam ramp_s = 1m
reset
tran 100n 1030u 0 100n
let out_ua = 1e6 * i(vout)
let from_us = 1000
let to_us = 1030
.include settle.ctl
let slow_settle_us = unsettled_us
.include ramp.ctl

let settle_us = fast_settle_us
print settle_us
let settle_us = slow_settle_us
print settle_us
print zero_settle_us
print pull_na
print target_ua
print va_v
print ramp_vce_max_v
.endc

.end
