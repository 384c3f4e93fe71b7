* output noise of sh_out over the gain per electron, with vq stepping 40 mV at 10 us into 100 fF (4 fC)
.control
noise v(sh_out) vq dec 20 10 100meg 1
print all > noise_totals.txt
let onoise = noise2.onoise_total
let onoise_uv = onoise*1e6
echo "onoise_uv = $&onoise_uv"

save sh_out
tran 2n 20u
meas tran base find v(sh_out) at=9.9u
meas tran peak max v(sh_out) from=10u to=16u
let electrons = 4e-15/1.602177e-19
let gain = (peak - base)/electrons
if gain > 0
  let enc = noise2.onoise_total/gain
  let gain_uv = gain*1e6
  echo "gain_uv_per_e = $&gain_uv"
  echo "enc_e = $&enc"
end
.endc
