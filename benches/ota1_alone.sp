OTA1 alone in the first integrator's network, loop gain from bench bias
.options method=gear reltol=1e-4
.param vcm0={vdd/2}

* supplies and bench bias
* A plain 10 uA into IB and an ideal VCM stand in for the bias block.
VDDA vdda 0 {vdd}
VPD pd 0 0
IIB vdda ib 10u
VCMB vcm 0 {vcm0}

* OTA1, its loop opened at both outputs
XOTA vdda 0 vgp vgn oap oan vcmo ib pd ota1
VCMI vcmo vcm 0 ac 0
VBRKP outp oap 0 ac 0
VBRKN outn oan 0 ac 0
IINJP 0 outp 0 ac 0
IINJN 0 outn 0 ac 0

* input drive through 1 kOhm
VIN src 0 {vcm0}
RSP src inp 1k
RSN src inn 1k

* int1 network as in ota1_loop: Rin, C1, Rg, open reset switches, wires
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

* R2 into the second integrator's virtual ground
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

* differential, voltage then current injection
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac dec 40 1 10g
let tv = -(v(oap) - v(oan))/(v(outp) - v(outn))
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1 10g
let iret = -(i(vbrkp) - i(vbrkn))
let ti = -iret/(iret + 1)
let tdiff = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* common mode, driven through the VCM input: T = G/(1 - G)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcmi[acmag] = 1
ac dec 40 1 10g
let gcm = v(xota.sense)/v(vcmo)
let tcm = gcm/(1 - gcm)

setplot ac2
wrdata loop_dm.txt tdiff
setplot ac3
wrdata loop_cm.txt tcm
.endc
.end
