OTA1 loop gain in the first integrator, differential and common mode
.include reference.inc

.options method=gear reltol=1e-4
.param vcm0={vdd/2}

* supplies, bias and reference
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VPD pd 0 0
XREF vddb ibias reference
XBIAS vddb 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias

* loads for the unused bias lines
XLB2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u
XLN1 in1 in1 0 0 sg13_lv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=20.7u ps=20.7u
XLN2 in2 in2 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u
XLP1 ip1 ip1 vddb vddb sg13_lv_pmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=40.7u ps=40.7u
XLP2 ip2 ip2 vddb vddb sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=8.68u ps=8.68u

* OTA1, its loop opened at both outputs
* int1 has no node between the OTA outputs and C1, so its network is repeated
* here around a bare ota1. Keep the two in step.
XOTA vdda 0 vgp vgn oap oan vcmo ib1 pd ota1
VCMI vcmo vcm 0 ac 0
VBRKP outp oap 0 ac 0
VBRKN outn oan 0 ac 0
IINJP 0 outp 0 ac 0
IINJN 0 outn 0 ac 0

* input drive through 1 kOhm
VIN src 0 {vcm0}
RSP src inp 1k
RSN src inn 1k

* int1 network: Rin, C1, Rg, open reset switches, wires
XRINP inp vgp 0 rppd w=2u l=69.4u b=0
XRINN inn vgn 0 rppd w=2u l=69.4u b=0
XC1P vgp outn cap_cmim w=83.67u l=83.67u
XC1N vgn outp cap_cmim w=83.67u l=83.67u
XRGP vcmx vgp 0 rppd w=0.5u l=48.5u b=19
XRGN vcmx vgn 0 rppd w=0.5u l=48.5u b=19
XINV pdb pd vdda 0 sg13g2_inv_1
XMRPN vgp pd outn 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMRPP vgp pdb outn vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMRNN vgn pd outp 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMRNP vgn pdb outp vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
CWGP vgp 0 15f
CWGN vgn 0 15f
CWOP outp 0 20f
CWON outn 0 20f

* DAC1 output capacitance with its wiring
CDACP vgp 0 80f
CDACN vgn 0 80f

* R2 into the second integrator's virtual ground, an AC ground at VDDA/2
VX vcmx 0 {vcm0}
XR2P outp vcmx 0 rppd w=1u l=90.4u b=0
XR2N outn vcmx 0 rppd w=1u l=90.4u b=0

.control
set num_threads=1
op
let vout_cm_v = (v(outp) + v(outn))/2
let supply_ua = -i(vdda)*1e6
echo "vout_cm_v = $&vout_cm_v"
echo "ota_supply_ua = $&supply_ua"

* differential, voltage injection
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac dec 40 1 10g
let tv = -(v(oap) - v(oan))/(v(outp) - v(outn))

* differential, current injection
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1 10g
let iret = -(i(vbrkp) - i(vbrkn))
let ti = -iret/(iret + 1)
let tdiff = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* loaded DC gain from the two runs: the OTA seen as A*vin - Zout*iout
let vin1 = ac1.vgp - ac1.vgn
let vin2 = vgp - vgn
let vo1 = ac1.oap - ac1.oan
let vo2 = oap - oan
let io1 = -(ac1.vbrkp#branch - ac1.vbrkn#branch)
let aopen = (vo1*iret - vo2*io1)/(vin1*iret - vin2*io1)
let zout = (aopen*vin1 - vo1)/io1
let zload = (ac1.outp - ac1.outn)/io1
let adb = db(aopen*zload/(zload + zout))

* common mode
* The CMFB loop closes inside ota1, so it is driven through the VCM input
* instead, and T = G/(1 - G) with G the sensed common mode over the drive.
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcmi[acmag] = 1
ac dec 40 1 10g
let gcm = v(xota.sense)/v(vcmo)
let tcm = gcm/(1 - gcm)

* loop gains for the phase-margin post-processing
setplot ac2
wrdata loop_dm.txt tdiff
setplot ac3
wrdata loop_cm.txt tcm

* loaded DC gain
let gdb = db(ac2.aopen*ac2.zload/(ac2.zload + ac2.zout))
meas ac dc_gain_db find gdb at=10
.endc
.end
