Ishwake long record: -6 dBFS tone of 5 cycles in 2048 clocks (78.125 kHz)
.include ../circuits/ishwake.spice
.include harness.inc

Vinp inp_src 0 sin({vdd/2} 0.125 78.125k 1u)
Vinn inn_src 0 sin({vdd/2} -0.125 78.125k 1u)
Vpd pd_src 0 0

.ic v(xdut.vg1p)={vdd/2} v(xdut.vg1n)={vdd/2} v(xdut.out1p)={vdd/2} v(xdut.out1n)={vdd/2}
+ v(xdut.vg2p)={vdd/2} v(xdut.vg2n)={vdd/2} v(xdut.xint2.midp)={vdd/2} v(xdut.xint2.midn)={vdd/2}
+ v(xdut.out2p)={vdd/2} v(xdut.out2n)={vdd/2}
+ v(xdut.xclocking.xflopd.net6)={vddd} v(xdut.xclocking.xflopd.net4)=0
+ v(xdut.xclocking.xflopd.net5)=0 v(xdut.xclocking.xflopd.net2)={vddd}
+ v(xdut.xclocking.xflopdb.net6)=0 v(xdut.xclocking.xflopdb.net4)={vddd}
+ v(xdut.xclocking.xflopdb.net5)={vddd} v(xdut.xclocking.xflopdb.net2)=0

.control
save v(dout) v(xdut.bit) v(xdut.bitb)
tran 1n 65.1u 0 1n
rusage time
wrdata stream.txt v(dout)
wrdata codes.txt v(xdut.bit) v(xdut.bitb)
.endc
.end
