* smallest vds - vdsat over the deck's margin_<device> vectors of its tran, at the operating point
* and where pre_out first falls 45 mV below it
.control
let margin = margin_mna
let margin = 0.5*(margin + margin_mnb - abs(margin - margin_mnb))
let margin = 0.5*(margin + margin_mca - abs(margin - margin_mca))
let margin = 0.5*(margin + margin_mcb - abs(margin - margin_mcb))
let margin = 0.5*(margin + margin_mla - abs(margin - margin_mla))
let margin = 0.5*(margin + margin_mlb - abs(margin - margin_mlb))
let margin = 0.5*(margin + margin_mlca - abs(margin - margin_mlca))
let margin = 0.5*(margin + margin_mlcb - abs(margin - margin_mlcb))
let margin_base = margin[0]
echo "saturation_margin_v = $&margin_base"

let low_level = v(pre_out)[0] - 0.045
let low_time = -1
* a failed find keeps this preset, which no real margin reaches
let margin_low = 1e9
meas tran low_time when v(pre_out)=low_level fall=1
if low_time > 0
  meas tran margin_low find margin at=low_time
  if margin_low < 10
    echo "saturation_margin_low_v = $&margin_low"
  end
end
.endc
