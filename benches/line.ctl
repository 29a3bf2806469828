* Line sensitivity of line_ua over the supplies line_v: its spread over the value at 3.3 V, per 1.1 V

* A bench pulls these lines into its .control block with .include line.ctl,
* with line_ua and line_v in reach, and copies line_pct into its figure. A
* sweep without a point at 3.3 V or with a value at or below zero gives -1,
* which no row takes for a pass.
let line_at_nominal = vecmax((abs(line_v - 3.3) lt 1e-6) * (vector(length(line_v)) + 1)) - 1
let line_pct = -1
if line_at_nominal ge 0
  if vecmin(line_ua) gt 0
    let line_pct = 100 * (vecmax(line_ua) - vecmin(line_ua)) / line_ua[line_at_nominal] / 1.1
  end
end
