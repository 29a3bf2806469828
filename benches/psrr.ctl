* Supply rejection in dB from the output's AC current ripple_ua per volt of supply and its DC current out_ua

* A bench pulls these lines into its .control block with .include psrr.ctl
* and copies psrr_db into its figure. An output at or below zero, or no
* ripple at all, gives -1, which no row takes for a pass.
let psrr_db = -1
if out_ua gt 0
  if ripple_ua gt 0
    let psrr_db = -20 * log10(ripple_ua / out_ua)
  end
end
