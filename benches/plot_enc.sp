equivalent noise charge of the channel over the detector capacitance, zero leakage
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* test charge 4 fC through 100 fF, the input of the noise analysis
vq q_drive 0 dc 0 ac 1 pwl(0 0 10u 0 10.001u 40m)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a save list leaves .noise with nothing to write, so every noise run goes before the transients
foreach picofarads 2 5 10 15 20
  alter cdet capacitance = {$picofarads}e-12
  * alter passes over a missing element in silence, so the value is read back
  let c_read = @cdet[capacitance]
  if abs(c_read/($picofarads * 1e-12) - 1) > 1e-6
    echo "error: cdet reads $&c_read F for $picofarads pF"
    quit 1
  end

  * noise leaves the spectrum in the plot before its totals
  noise v(sh_out) vq dec 20 10 100meg 1
  let total_uv = onoise_total * 1e6
  echo "onoise_{$picofarads}pf_uv = $&total_uv"
  setplot previous
  if length(onoise_spectrum) < 141
    echo "error: short noise spectrum for $picofarads pF"
    quit 1
  end
  wrdata enc_noise_{$picofarads}pf.txt onoise_spectrum
end

save sh_out q_drive
foreach picofarads 2 5 10 15 20
  alter cdet capacitance = {$picofarads}e-12
  tran 2n 20u 0 10n
  let last = length(time) - 1
  let stop = time[last]
  if stop < 20u - 1n
    echo "error: the $picofarads pF run stopped at $&stop s"
    quit 1
  end
  let injected = @cq[capacitance] * v(q_drive)
  wrdata enc_pulse_{$picofarads}pf.txt v(sh_out) injected
end
.endc
.end
