equivalent noise charge of the channel with zero leakage
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* test charge 4 fC through 100 fF
vq q_drive 0 dc 0 ac 1 pwl(0 0 10u 0 10.001u 40m)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
noise v(sh_out) vq dec 20 10 100meg 1
print all > noise_totals.txt
let onoise = noise2.onoise_total
echo "onoise_uv = $&onoise"

save sh_out
tran 2n 20u
meas tran base find v(sh_out) at=9.9u
meas tran peak max v(sh_out) from=10u to=16u
let electrons = 4e-15/1.602177e-19
let gain = (peak - base)/electrons
if gain > 0
  let enc = noise2.onoise_total/gain
  echo "enc_e = $&enc"
end
let gain_uv = gain*1e6
echo "gain_uv_per_e = $&gain_uv"
.endc
.end
