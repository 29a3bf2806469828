keel_iref trim bench: trim search at 27 C and 3.3 V, then the held code at the row's supply and temperature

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
* plot and stays in reach after each dc and op opens a plot of its own.
let row_vdd = @vdd[dc]
let row_temp = $temp
let temp_step = (row_temp - 27) / 10
let error_pct = 0
let untrimmed_error_pct = 0
let va_v = 0
let codes = vector(2)
let index = 0
let row_ua = vector(2)
let row_va = vector(2)
let sweep_ua = 0
let sweep_va = 0

.include trimsearch.ctl

* held code and mid code at the row's point
* A fresh operating point at 125 C and 2.5 V once failed to converge in one
* mismatch sample, so away from 27 C each code starts at 27 C and a dc sweep
* of temp in ten steps carries it to the row's temperature, read from the
* temp option that .temp sets.
let codes[0] = code
let codes[1] = 16
let index = 0
alter vdd dc = row_vdd
repeat 2
  foreach bit 0 1 2 3 4
    let level = row_vdd * (floor(codes[index] / 2^$bit) % 2)
    alter vtrim$bit dc = level
  end
  if row_temp eq 27
    op
    let row_ua[index] = 1e6 * i(vout)
    let row_va[index] = v(xdut.a)
  else
    dc temp 27 $&row_temp $&temp_step
    let sweep_ua = 1e6 * i(vout)
    let sweep_va = v(xdut.a)
    let row_ua[index] = sweep_ua[length(sweep_ua) - 1]
    let row_va[index] = sweep_va[length(sweep_va) - 1]
  end
  let index = index + 1
end
let error_pct = 100 * (row_ua[0] / target_ua - 1)
let untrimmed_error_pct = 100 * (row_ua[1] / target_ua - 1)
let va_v = row_va[0]

print error_pct
print untrimmed_error_pct
print code
print va_v
.endc

.end
