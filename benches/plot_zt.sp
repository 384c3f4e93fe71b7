transimpedance of the preamplifier without and with 2 nA of detector leakage
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0
iac 0 in dc 0 ac 1
ileak 0 in dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pre_out in

foreach nanoamps 0 2
  alter ileak dc = {$nanoamps}e-9
  let leakage = @ileak[dc]
  op

  * the loop must hold pre_out at its reference and the input at vin_ref with the leakage on
  let baseline = v(pre_out)
  let input_node = v(in)
  if abs(leakage - $nanoamps * 1e-9) > 1e-15 or abs(baseline - 0.7) > 0.05 or abs(input_node - 0.31) > 0.05
    echo "error: operating point with $nanoamps nA has pre_out at $&baseline V and in at $&input_node V"
    quit 1
  end
  echo "pre_out_{$nanoamps}na_v = $&baseline"

  ac dec 20 10 10meg
  let zt = mag(v(pre_out))
  wrdata zt_{$nanoamps}na.txt zt
end
.endc
.end
