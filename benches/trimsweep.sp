keel_iref trim sweep bench: output at each of the 32 codes at 27 C and 3.3 V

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
let sweep_ua = vector(32)
let trial = 0
let level = 0

* every code, 27 C and 3.3 V
* Each point is a one-point dc sweep of temp, because signoff sets the
* temperature with .temp and refuses a deck that sets option temp.
alter vdd dc = 3.3
repeat 32
  foreach bit 0 1 2 3 4
    let level = 3.3 * (floor(trial / 2^$bit) % 2)
    alter vtrim$bit dc = level
  end
  dc temp 27 27 1
  let sweep_ua[trial] = 1e6 * i(vout)
  let trial = trial + 1
end

* steps over the mean step
* The mean step is taken by its magnitude, so a trim that runs backwards
* shows negative steps instead of passing as a forward one.
let lsb_ua = abs(sweep_ua[31] - sweep_ua[0]) / 31
let step_ua = sweep_ua[1,31] - sweep_ua[0,30]
let min_step_lsb = vecmin(step_ua) / lsb_ua
let max_step_lsb = vecmax(step_ua) / lsb_ua
print min_step_lsb
print max_step_lsb
.endc

.end
