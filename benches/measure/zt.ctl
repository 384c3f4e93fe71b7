.control
* peak of the transimpedance, with a 1 A ac current into the input node
save pre_out
ac dec 50 1 100meg
let zt = mag(v(pre_out))
let zt_peak = 0
meas ac zt_peak max zt
if zt_peak > 0
  let rf = zt_peak/1e6
  echo "rf_mohm = $&rf"
end
.endc
