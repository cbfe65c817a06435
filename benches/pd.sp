Ishwake power-down current with the clock running
.include ../circuits/ishwake.spice
.include harness.inc

Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}
Vpd pd_src 0 {vddd}

.control
save i(vdda) i(vddd) i(vibias)
tran 1n 2u
meas tran ia avg i(vdda) from=1u to=2u
meas tran id avg i(vddd) from=1u to=2u
meas tran ir avg i(vibias) from=1u to=2u

* analog supply and reference; the clock gate's own current on VDDD is added too
let total = 1e6 * (ir - ia - id)
let digital = -1e6 * id
echo "current_ua = $&total"
echo "digital_ua = $&digital"
.endc
.end
