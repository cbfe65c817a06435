Ishwake DAC1 and DAC2 currents for either bit, into virtual grounds at VDDA/2
.include reference.inc

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
Vpd pd 0 0

Xref vdda ibias reference
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias

* stand-ins for the two OTAs' bias inputs
XDib1 ib1 ib1 ib1s 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=4.68u ps=4.68u
XSib1 ib1s vdda 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=2.68u ps=2.68u
XDib2 ib2 ib2 ib2s 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=4.68u ps=4.68u
XSib2 ib2s vdda 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=2.68u ps=2.68u

Vd d 0 {vddd}
Vdb db 0 0
Xdac1 vdda 0 ip1 in1 d db vg1p vg1n pd dac
Xdac2 vdda 0 ip2 in2 d db vg2p vg2n pd dac
Vg1p vg1p 0 {vdd/2}
Vg1n vg1n 0 {vdd/2}
Vg2p vg2p 0 {vdd/2}
Vg2n vg2n 0 {vdd/2}

.options method=gear reltol=1e-4
.control
op
let i1_one_ua = (i(vg1p) - i(vg1n))/2*1e6
let i2_one_ua = (i(vg2p) - i(vg2n))/2*1e6
let logic_high = v(vddd)
alter vd dc = 0
alter vdb dc = $&logic_high
op
let i1_zero_ua = (i(vg1n) - i(vg1p))/2*1e6
let i2_zero_ua = (i(vg2n) - i(vg2p))/2*1e6
echo "i1_one_ua = $&op1.i1_one_ua"
echo "i1_zero_ua = $&i1_zero_ua"
echo "i2_one_ua = $&op1.i2_one_ua"
echo "i2_zero_ua = $&i2_zero_ua"
.endc
.end
