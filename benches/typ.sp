Ishwake at typical: -6 dBFS 62.5 kHz sine over 512 clocks
.include ../circuits/ishwake.spice
.include harness.inc

* -6 dBFS is 250 mV peak differential; 62.5 kHz is 512 clocks a period
Vinp inp_src 0 sin({vdd/2} 0.125 62.5k 1u)
Vinn inn_src 0 sin({vdd/2} -0.125 62.5k 1u)
Vpd pd_src 0 0

* Start from the reset state that power-down leaves, every integrating capacitor
* empty and the retiming flops holding a low bit (the operating point alone can
* leave D and DB both high). The tone starts after 32 clocks at 0 V.
.ic v(xdut.vg1p)={vdd/2} v(xdut.vg1n)={vdd/2} v(xdut.out1p)={vdd/2} v(xdut.out1n)={vdd/2}
+ v(xdut.vg2p)={vdd/2} v(xdut.vg2n)={vdd/2} v(xdut.xint2.midp)={vdd/2} v(xdut.xint2.midn)={vdd/2}
+ v(xdut.out2p)={vdd/2} v(xdut.out2n)={vdd/2}
+ v(xdut.xclocking.xflopd.net6)={vddd} v(xdut.xclocking.xflopd.net4)=0
+ v(xdut.xclocking.xflopd.net5)=0 v(xdut.xclocking.xflopd.net2)={vddd}
+ v(xdut.xclocking.xflopdb.net6)=0 v(xdut.xclocking.xflopdb.net4)={vddd}
+ v(xdut.xclocking.xflopdb.net5)={vddd} v(xdut.xclocking.xflopdb.net2)=0

.control
save v(dout) v(xdut.out1p) v(xdut.out1n) v(xdut.bit) v(xdut.bitb)
tran 1n 17.05u 0 1n
rusage time
wrdata stream.txt v(dout)
wrdata codes.txt v(xdut.bit) v(xdut.bitb)

* first integrator peak, differential
let first = v(xdut.out1p) - v(xdut.out1n)
meas tran first_max max first from=1u to=17u
meas tran first_min min first from=1u to=17u
let first_peak = max(abs(first_max), abs(first_min))
echo "int1_peak_v = $&first_peak"
.endc
.end
