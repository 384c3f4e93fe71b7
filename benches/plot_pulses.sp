sh_out pulse shapes of the whole channel for test charges of 0.5 to 8 fC
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

* test charge through 100 fF, stepped at 5 us; the step is set for each charge below
vq q_drive 0 pwl(0 0 5u 0 5.001u 40m)
rq q_drive q_node 50
cq q_node in 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sh_out q_drive

foreach femtocoulombs 0.5 1 2 4 8
  let step = $femtocoulombs * 1e-15 / @cq[capacitance]
  alter @vq[pwl] = [ 0 0 5u 0 5.001u $&step ]
  tran 5n 14u 0 20n

  * a run that stops early leaves a short plot, and the next charge would be drawn from it
  let last = length(time) - 1
  let stop = time[last]
  let drive = v(q_drive)[last]
  if stop < 14u - 1n or abs(drive/step - 1) > 1e-6
    echo "error: the $femtocoulombs fC run stopped at $&stop s with the drive at $&drive V"
    quit 1
  end

  let injected = @cq[capacitance] * v(q_drive)
  wrdata pulse_{$femtocoulombs}fc.txt v(sh_out) injected
end
.endc
.end
