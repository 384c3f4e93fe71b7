* average supply power of source vdd over an idle transient
.control
save vdd#branch vdd
tran 10n 20u
meas tran idd avg vdd#branch from=5u to=20u
meas tran vsupply avg v(vdd) from=5u to=20u
let power = -idd*vsupply*1e3
echo "total_mw = $&power"
.endc
