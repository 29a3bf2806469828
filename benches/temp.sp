keel_iref temp bench: output current from -40 to 125 C at the code found at 27 C and 3.3 V, OUT held at 1.0 V

* The search is the one of the trim bench. The 1 C step puts 27 C at index 67.

Vdd vdd 0 {vdd}
Vout out 0 1.0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Xdut vdd 0 out trim0 trim1 trim2 trim3 trim4 keel_iref

.control
set num_threads=1

* Every vector is made before the first analysis, so it sits in the const
* plot and stays in reach after each dc opens a plot of its own.
let row_vdd = @vdd[dc]

.include trimsearch.ctl

* sweep at the corner's supply
alter vdd dc = row_vdd
foreach bit 0 1 2 3 4
  let level = row_vdd * (floor(code / 2^$bit) % 2)
  alter vtrim$bit dc = level
end
dc temp -40 125 1
let iout = 1e6 * i(vout)
let va = v(xdut.a)
let iout_27_ua = iout[67]
let va_v = va[67]
let drift_pct = 100 * (vecmax(iout) - vecmin(iout)) / mean(iout)
let low_ua = vecmin(iout)
let high_ua = vecmax(iout)
let va_m40_v = va[0]
let va_125_v = va[length(va) - 1]
print drift_pct
print code
print iout_27_ua
print va_v
print low_ua
print high_ua
print va_m40_v
print va_125_v
.endc

.end
