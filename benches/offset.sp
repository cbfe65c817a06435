Ishwake input-referred offset: 0 V input, sinc3-weighted density over 128 clocks
.include ../circuits/ishwake.spice
.include harness.inc

Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}
Vpd pd_src 0 0

* start from zero integrator states instead of simulating power-down
.ic v(xdut.out1p)={vdd/2} v(xdut.out1n)={vdd/2} v(xdut.out2p)={vdd/2} v(xdut.out2n)={vdd/2}

.control
save v(qload)
tran 1n 5.05u
rusage time
wrdata stream.txt v(qload)
.endc
.end
