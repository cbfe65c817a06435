Ishwake power-down current with the clock running, after converting for 16 clocks
.include ../circuits/ishwake.spice
.include harness.inc

Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}
* converting first, so that every latch holds a resolved state when PD rises
Vpd pd_src 0 pwl(0 0 0.5u 0 0.5001u {vddd})

.control
save i(vdda) i(vddd) i(vibias)
tran 1n 2.5u 0 1n
meas tran ia avg i(vdda) from=1.5u to=2.5u
meas tran id avg i(vddd) from=1.5u to=2.5u
meas tran ir avg i(vibias) from=1.5u to=2.5u

* analog supply and reference; the clock gate's own current on VDDD is added too
let total = 1e6 * (ir - ia - id)
let digital = -1e6 * id
echo "current_ua = $&total"
echo "digital_ua = $&digital"
.endc
.end
