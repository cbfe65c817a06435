Ishwake at a DC input: 8 clocks to settle, then 512 clocks of ones density
.include ../circuits/ishwake.spice
.include harness.inc

* level is the input in units of full scale, so 0.5 FS is 0.25 V differential
.param level=0
Vinp inp_src 0 {vdd/2 + level/4}
Vinn inn_src 0 {vdd/2 - level/4}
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
tran 1n 16.35u 0 1n
rusage time
wrdata stream.txt v(dout)
wrdata codes.txt v(xdut.bit) v(xdut.bitb)
.endc
.end
