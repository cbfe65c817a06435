Ishwake overload: 1.2 FS DC for 200 clocks, then +0.25 FS
.include ../circuits/ishwake.spice
.include harness.inc

* 1.2 FS is 600 mV differential, +0.25 FS 125 mV; the step is at 200 clocks
Vinp inp_src 0 pwl(0 {vdd/2 + 0.3} 6.25u {vdd/2 + 0.3} 6.2501u {vdd/2 + 0.0625})
Vinn inn_src 0 pwl(0 {vdd/2 - 0.3} 6.25u {vdd/2 - 0.3} 6.2501u {vdd/2 - 0.0625})
Vpd pd_src 0 0

* Start from the reset state that power-down leaves, every integrating capacitor
* empty and the retiming flops holding a low bit (the operating point alone can
* leave D and DB both high).
.ic v(xdut.vg1p)={vdd/2} v(xdut.vg1n)={vdd/2} v(xdut.out1p)={vdd/2} v(xdut.out1n)={vdd/2}
+ v(xdut.vg2p)={vdd/2} v(xdut.vg2n)={vdd/2} v(xdut.xint2.midp)={vdd/2} v(xdut.xint2.midn)={vdd/2}
+ v(xdut.out2p)={vdd/2} v(xdut.out2n)={vdd/2}
+ v(xdut.xclocking.xflopd.net6)={vddd} v(xdut.xclocking.xflopd.net4)=0
+ v(xdut.xclocking.xflopd.net5)=0 v(xdut.xclocking.xflopd.net2)={vddd}
+ v(xdut.xclocking.xflopdb.net6)=0 v(xdut.xclocking.xflopdb.net4)={vddd}
+ v(xdut.xclocking.xflopdb.net5)={vddd} v(xdut.xclocking.xflopdb.net2)=0

.control
save v(dout) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.bit) v(xdut.bitb)
tran 1n 15.7u 0 1n
rusage time
wrdata stream.txt v(dout)
wrdata codes.txt v(xdut.bit) v(xdut.bitb)
let first = v(xdut.out1p) - v(xdut.out1n)
let second = v(xdut.out2p) - v(xdut.out2n)
wrdata state.txt first second
.endc
.end
