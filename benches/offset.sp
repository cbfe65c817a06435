Ishwake input-referred offset: 0 V input, about twenty clocks counted and corrected by the first integrator's state
.include ../circuits/ishwake.spice
.include harness.inc

Vinp inp_src 0 {vdd/2}
Vinn inn_src 0 {vdd/2}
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
tran 1n 0.82u 0 1n
rusage time
wrdata stream.txt v(dout)
wrdata codes.txt v(xdut.bit) v(xdut.bitb)
let first = v(xdut.out1p) - v(xdut.out1n)
let second = v(xdut.out2p) - v(xdut.out2n)
wrdata state.txt first second
.endc
.end
