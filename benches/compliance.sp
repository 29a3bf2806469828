keel_iref compliance bench: the output at codes 0, 16 and 31 with OUT at 0 V, 1.0 V and VDD - 1.0 V

* The trim inputs follow the supply, as a tie to VDD would. Each of the nine
* points is a fresh operating point at the corner's supply and temperature.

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
set numdgt=9

* Every vector is made before the first analysis, so it sits in the const
* plot and stays in reach after each analysis opens a plot of its own.
let compliance_ua = vector(9)
let compliance_out_v = vector(3)
let compliance_pct = 0
let iout_ua = 0
let idd_ua = 0
let va_v = 10
let supply = 0
let point = 0
let level = 0

* the corner's supply, read back from the source
op
let supply = v(vdd)
let compliance_out_v[1] = 1.0
let compliance_out_v[2] = supply - 1.0

* codes 0, 16 and 31, each with OUT at 0 V, 1.0 V and VDD - 1.0 V
foreach code 0 16 31
  foreach bit 0 1 2 3 4
    let level = supply * (floor($code / 2^$bit) % 2)
    alter vtrim$bit dc = level
  end
  foreach place 0 1 2
    alter vout dc = compliance_out_v[$place]
    op
    let compliance_ua[point] = 1e6 * i(vout)
    if v(xdut.a) lt va_v
      let va_v = v(xdut.a)
    end
    if point eq 4
      let iout_ua = 1e6 * i(vout)
      let idd_ua = -1e6 * i(vdd)
    end
    let point = point + 1
  end
end

.include compliance.ctl
let compliance_pct = compliance_worst_pct
let iout_c0_out0v0_ua = compliance_ua[0]
let iout_c0_out1v0_ua = compliance_ua[1]
let iout_c0_outvddm1_ua = compliance_ua[2]
let iout_c16_out0v0_ua = compliance_ua[3]
let iout_c16_out1v0_ua = compliance_ua[4]
let iout_c16_outvddm1_ua = compliance_ua[5]
let iout_c31_out0v0_ua = compliance_ua[6]
let iout_c31_out1v0_ua = compliance_ua[7]
let iout_c31_outvddm1_ua = compliance_ua[8]
print compliance_pct
print iout_c0_out0v0_ua
print iout_c0_out1v0_ua
print iout_c0_outvddm1_ua
print iout_c16_out0v0_ua
print iout_c16_out1v0_ua
print iout_c16_outvddm1_ua
print iout_c31_out0v0_ua
print iout_c31_out1v0_ua
print iout_c31_outvddm1_ua
print iout_ua
print idd_ua
print va_v
.endc

.end
