* fbnet gain ratio, a unit resistor from each tap to mid-supply in place of the DAC

.param vcm=1.25 vdiff=10m

* outputs at the amplifier's common mode, a small differential step
Voutp outp 0 {vcm + vdiff/2}
Voutn outn 0 {vcm - vdiff/2}

* The DAC's output resistance at mid-code is one unit to a fixed level. The kit's own unit is used
* here, so the corner's shift in R2 against it cancels in the ratio.
Vmid mid 0 {vcm}
XRtp fbp mid 0 sky130_fd_pr__res_high_po_0p69 L=423.5 mult=1
XRtn fbn mid 0 sky130_fd_pr__res_high_po_0p69 L=423.5 mult=1

Xfb outp outn fbp fbn 0 fbnet

.control
* The ratio starts at -1, so a failed operating point stops the run at the range check and never
* prints a value left from before.
let ratio = -1
op
let ratio = (v(outp) - v(outn)) / (v(fbp) - v(fbn))
if ratio < 50 | ratio > 200
  echo "error: ratio out of range"
  quit 1
end
echo "ratio = $&ratio"
.endc
.end
