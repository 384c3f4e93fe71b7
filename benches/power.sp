supply power of the idle channel
.include $ROOT/benches/channel_fixture.spice

vstrobe strobe 0 0
vleak leak_en 0 0

.control
set num_threads=1
save vdd#branch vdd
tran 10n 20u
meas tran idd avg vdd#branch from=5u to=20u
meas tran vsupply avg v(vdd) from=5u to=20u
let power = -idd*vsupply*1e3
echo "total_mw = $&power"
.endc
.end
