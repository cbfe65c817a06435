Ishwake DAC full scale, DAC2 ratio and bias wake-up at one corner
.include reference.inc

* supplies; power-down is low for the operating point and released at 50 ns in
* the wake-up run
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
Vpd pd_src 0 dc 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
Xpdbuf pd pd_src vddd 0 sg13g2_buf_1

* bias chain, sense sources on every line
Xref vdda ibias_s reference
Vsbias ibias_s ibias 0
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias
Vsip1 ip1 ip1d 0
Vsin1 in1 in1d 0
Vsip2 ip2 ip2d 0
Vsin2 in2 in2d 0
Vsib1 ib1 ib1d 0
Vsib2 ib2 ib2d 0

* OTA bias inputs: the OTAs' 4u/1u diode and its series switch
XDib1 ib1d ib1d ib1s 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=4.68u ps=4.68u
XSib1 ib1s vdda 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=2.68u ps=2.68u
XDib2 ib2d ib2d ib2s 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=4.68u ps=4.68u
XSib2 ib2s vdda 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=2.68u ps=2.68u

* both DACs with the bit high into virtual grounds held at VDDA/2
Vd d 0 {vddd}
Vdb db 0 0
Xdac1 vdda 0 ip1d in1d d db vg1p vg1n pd dac
Xdac2 vdda 0 ip2d in2d d db vg2p vg2n pd dac
Vg1p vg1p 0 {vdd/2}
Vg1n vg1n 0 {vdd/2}
Vg2p vg2p 0 {vdd/2}
Vg2n vg2n 0 {vdd/2}

* int1 input resistor at this corner, for Rin
Vrin rin 0 0.1
XRin rin 0 0 rppd w=2u l=69.4u b=0

.options method=gear reltol=1e-4
.control
op
let rin = 0.1/abs(i(vrin)) + 1k
let i1 = (i(vg1p) - i(vg1n))/2
let i2 = (i(vg2p) - i(vg2n))/2
let full_scale_vpp = 4*i1*rin
let i2_over_i1 = i2/i1
let ibias_ua = i(vsbias)*1e6
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let ib1_ua = i(vsib1)*1e6
let ib2_ua = i(vsib2)*1e6
echo "ibias_ua = $&ibias_ua"
echo "full_scale_vpp = $&full_scale_vpp"
echo "i2_over_i1 = $&i2_over_i1"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"

* wake-up: every line and both DAC currents within 2 % of the values above
let t_ip1 = i(vsip1)
let t_in1 = i(vsin1)
let t_ip2 = i(vsip2)
let t_in2 = i(vsin2)
let t_ib1 = i(vsib1)
let t_ib2 = i(vsib2)
let t_i1 = i1
let t_i2 = i2
save i(vsip1) i(vsin1) i(vsip2) i(vsin2) i(vsib1) i(vsib2) i(vg1p) i(vg1n) i(vg2p) i(vg2n)
tran 1n 1.05u
let release = 50n
let lines = vecmax(time*(abs(i(vsip1) - op1.t_ip1) gt 0.02*abs(op1.t_ip1)))
let lines = max(lines, vecmax(time*(abs(i(vsin1) - op1.t_in1) gt 0.02*abs(op1.t_in1))))
let lines = max(lines, vecmax(time*(abs(i(vsip2) - op1.t_ip2) gt 0.02*abs(op1.t_ip2))))
let lines = max(lines, vecmax(time*(abs(i(vsin2) - op1.t_in2) gt 0.02*abs(op1.t_in2))))
let lines = max(lines, vecmax(time*(abs(i(vsib1) - op1.t_ib1) gt 0.02*abs(op1.t_ib1))))
let lines = max(lines, vecmax(time*(abs(i(vsib2) - op1.t_ib2) gt 0.02*abs(op1.t_ib2))))
let dacs = vecmax(time*(abs((i(vg1p) - i(vg1n))/2 - op1.t_i1) gt 0.02*abs(op1.t_i1)))
let dacs = max(dacs, vecmax(time*(abs((i(vg2p) - i(vg2n))/2 - op1.t_i2) gt 0.02*abs(op1.t_i2))))
let wake_lines_ns = (lines - release)*1e9
let wake_dac_ns = (dacs - release)*1e9
echo "wake_lines_ns = $&wake_lines_ns"
echo "wake_dac_ns = $&wake_dac_ns"
.endc
.end
