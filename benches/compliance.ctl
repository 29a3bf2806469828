* Compliance of the output: the largest change from the value at OUT = 1.0 V, in % and as a magnitude

* A bench pulls these lines into its .control block with .include compliance.ctl,
* with compliance_ua in reach: nine outputs, three codes of three points each
* in the order OUT = 0 V, 1.0 V and VDD - 1.0 V. It copies compliance_worst_pct
* into its figure. A vector of another length, or an output at or below zero,
* gives -1, which no row takes for a pass.
let compliance_worst_pct = -1
if length(compliance_ua) eq 9
  if vecmin(compliance_ua) gt 0
    let compliance_worst_pct = 0
    let compliance_row = 0
    repeat 3
      let compliance_mid = compliance_ua[3 * compliance_row + 1]
      let compliance_low = 100 * abs(compliance_ua[3 * compliance_row] / compliance_mid - 1)
      let compliance_high = 100 * abs(compliance_ua[3 * compliance_row + 2] / compliance_mid - 1)
      if compliance_low gt compliance_worst_pct
        let compliance_worst_pct = compliance_low
      end
      if compliance_high gt compliance_worst_pct
        let compliance_worst_pct = compliance_high
      end
      let compliance_row = compliance_row + 1
    end
  end
end
