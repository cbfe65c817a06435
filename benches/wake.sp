Ishwake wake-up: power-down released at 0.5 us, +0.25 FS DC input
.include ../circuits/ishwake.spice
.include harness.inc

* +0.25 FS is +125 mV differential
Vinp inp_src 0 {vdd/2 + 0.0625}
Vinn inn_src 0 {vdd/2 - 0.0625}
Vpd pd_src 0 pwl(0 {vddd} 0.5u {vddd} 0.5001u 0)

.control
save v(dout) v(vdda) v(vddd) i(vdda) i(vddd) i(vibias) v(xdut.bit) v(xdut.bitb)
tran 1n 18.6u 0 1n
rusage time
wrdata stream.txt v(dout)
wrdata codes.txt v(xdut.bit) v(xdut.bitb)

* converting: the second window, 10.5 us to 18.5 us
meas tran va avg v(vdda) from=10.5u to=18.5u
meas tran vd avg v(vddd) from=10.5u to=18.5u
meas tran ia avg i(vdda) from=10.5u to=18.5u
meas tran id avg i(vddd) from=10.5u to=18.5u
meas tran ir avg i(vibias) from=10.5u to=18.5u
let power = 1000 * (ir * va - ia * va - id * vd)
echo "power_mw = $&power"
.endc
.end
