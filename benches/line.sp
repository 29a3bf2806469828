keel_iref line bench: output from 2.5 to 3.6 V at the row's temperature, with the code found at 27 C and 3.3 V

* The trim inputs follow the supply, as a tie to VDD would. Each supply point
* is a fresh operating point at the row's temperature.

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
* plot and stays in reach after each analysis opens a plot of its own.
let line_v = vector(12) * 0.1 + 2.5
let line_ua = vector(12)
let line_pct_per_v = 0
let va_v = 0
let point = 0
let supply = 0

.include trimsearch.ctl

* supply points at the row's temperature
repeat 12
  let supply = line_v[point]
  alter vdd dc = supply
  foreach bit 0 1 2 3 4
    let level = supply * (floor(code / 2^$bit) % 2)
    alter vtrim$bit dc = level
  end
  op
  let line_ua[point] = 1e6 * i(vout)
  if abs(supply - 3.3) lt 1e-6
    let va_v = v(xdut.a)
  end
  let point = point + 1
end

.include line.ctl
let line_pct_per_v = line_pct
print line_pct_per_v
print code
print va_v
.endc

.end
