OTA2 output step for a DAC2 step with the first integrator held
.include reference.inc
.include ../circuits/int2.spice
.options method=gear

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
Xref vdda ibias reference
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias

* first integrator held at VCM, low impedance
Efar far 0 vcm 0 1

Vsupply vdda vdda_int2 0
Xint vdda_int2 0 far far outp outn vgp vgn vcm ib2 pd int2

* DAC2 steps from D high to D low at 10 ns
Vdsrc dsrc 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
Vdbsrc dbsrc 0 pwl(0 0 10n 0 10.1n {vddd})
Xbufd d dsrc vddd 0 sg13g2_buf_1
Xbufdb db dbsrc vddd 0 sg13g2_buf_1
Xdac vdda 0 ip2 in2 d db dacp dacn pd dac
Vsensep dacp vgp 0
Vsensen dacn vgn 0

* comparator input estimate
Ccmpp outp 0 20f
Ccmpn outn 0 20f

* DC servo
* The integrator has no DC feedback, so a slow bench integrator carries DAC2's
* standing current and levels the output before the edge. It drives each VG
* towards VCM less half the output difference, which closes the differential
* mode only. It acts as a 10 H inductor, but its state is the current in
* microamps on 10 pF, which keeps the matrix well scaled. Inductors of 1 kH and
* 10 H stopped some corners at the first time step.
Ecmp cmp 0 vcm 0 1
Eservop servop cmp outn outp 0.5
Eservon servon cmp outp outn 0.5
Gintp 0 holdp servop vgp 1u
Gintn 0 holdn servon vgn 1u
Choldp holdp 0 10p
Choldn holdn 0 10p
Gholdp 0 vgp holdp 0 1u
Gholdn 0 vgn holdn 0 1u

* replicas of the planned Rz and C2 give their values at this corner
Vrz rzt 0 0.1
XRzref rzt 0 0 rppd w=2u l=19.25u
Vc2 c2t 0 pwl(0 0 28.5n 0.285)
XC2ref c2t 0 cap_cmim w=73u l=73u

.save v(outp) v(outn) v(vcm) v(d) v(vddd) i(Vsupply) i(Vsensep) i(Vsensen) i(Vrz) i(Vc2)
.tran 5p 28.5n 0 20p
.control
run

* A stopped run prints no figures.
let tend = time[length(time)-1]
if tend < 28.4n
  echo "ota2_step: transient stopped at $&tend s, no figures"
  quit
end

let rz = 0.1/abs(i(Vrz)[length(time)-1])
meas tran ic2 avg i(Vc2) from=2n to=28n
let c2 = abs(ic2)/1e7

* The DAC edge is D crossing mid-supply and the comparator decides T/2 later.
let half = v(vddd)[0]/2
let tsw = 0
meas tran tsw when v(d)=$&half fall=1
if tsw < 10n
  echo "ota2_step: D never fell, no figures"
  quit
end
let tdec = tsw + 31.25n/2
let tafter = tsw + 3n
let tearly = tdec - 2n
let tlate = tdec + 2n

* standing current and output common mode before the edge
meas tran isupply avg i(Vsupply) from=5n to=9.9n
let vcmout = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmoffset avg vcmout from=5n to=9.9n

* DAC2 current, each side before the edge and after its glitch
meas tran ipb avg i(Vsensep) from=5n to=9.9n
meas tran inb avg i(Vsensen) from=5n to=9.9n
meas tran ipa avg i(Vsensep) from=$&tafter to=$&tdec
meas tran ina avg i(Vsensen) from=$&tafter to=$&tdec
let di = (ipa - ipb) - (ina - inb)

* output difference, from the settled level before the edge
let vdiff = v(outp) - v(outn)
meas tran vbefore avg vdiff from=5n to=9.9n
meas tran vdec find vdiff at=$&tdec
meas tran vearly find vdiff at=$&tearly
meas tran vlate find vdiff at=$&tlate

* ideal integrator on the DAC current as simulated, glitch included
let dicurve = i(Vsensep) - i(Vsensen) - (ipb - inb)
let videal = dicurve*rz + integ(dicurve)/c2
meas tran videc find videal at=$&tdec

* Figures, each a ratio to its design value. dI is the change of the difference
* of the DAC currents into VGP and VGN (4 I2), and Rz, C2 are the planned values
* from the replicas.
*   ramp_share    output slope at the decision instant over dI/C2
*   direct_share  output change from before the edge to the decision instant,
*                 less that slope times the time since the edge, over dI Rz
*   dac_share     the same for an ideal integrator on the simulated DAC current,
*                 so it shows what the DAC's own transition costs
*   ramp_ratio    output slope over the plan's 4 I2/C2
*   direct_ratio  direct step over the plan's 4 I2 Rz
* The plan's I2 tracks IBIAS, so its I2 Rz is 4.3 uA times 2.52 kOhm at every
* corner and its I2 is that over Rz here.
let slope = (vlate - vearly)/(tlate - tearly)
let step = vdec - vbefore - slope*(tdec - tsw)
let sign = di/abs(di)
let plan_direct = 4*4.3u*2.52k
let plan_slope = plan_direct/(rz*c2)
let ramp_share = slope/(di/c2)
let direct_share = step/(di*rz)
let dac_share = 1 + (videc - di*(rz + (tdec - tsw)/c2))/(di*rz)
let ramp_ratio = sign*slope/plan_slope
let direct_ratio = sign*step/plan_direct
let i2_ua = abs(di)/4*1e6
let rz_ohm = rz
let c2_pf = c2*1e12
let supply_ua = isupply*1e6
let cm_offset_mv = cmoffset*1e3
echo "rz_ohm = $&rz_ohm"
echo "c2_pf = $&c2_pf"
echo "i2_ua = $&i2_ua"
echo "supply_ua = $&supply_ua"
echo "cm_offset_mv = $&cm_offset_mv"
echo "ramp_share = $&ramp_share"
echo "direct_share = $&direct_share"
echo "dac_share = $&dac_share"
echo "ramp_ratio = $&ramp_ratio"
echo "direct_ratio = $&direct_ratio"
.endc
.end
