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

Xint vdda 0 far far outp outn vgp vgn vcm ib2 pd int2

* DAC2 steps from D high to D low at 20 ns
Vdsrc dsrc 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
Vdbsrc dbsrc 0 pwl(0 0 20n 0 20.1n {vddd})
Xbufd d dsrc vddd 0 sg13g2_buf_1
Xbufdb db dbsrc vddd 0 sg13g2_buf_1
Xdac vdda 0 ip2 in2 d db dacp dacn pd dac
Vsensep dacp vgp 0
Vsensen dacn vgn 0

* comparator input estimate
Ccmpp outp 0 20f
Ccmpn outn 0 20f

* The integrator has no DC feedback. These inductors keep carrying DAC2's
* standing current from the operating point, so the output is level before the
* step. 10 H drifts by picoamps over the run, and a larger value can upset the
* first time step. They close the differential mode only, as in ota2_loop.
Ecmp cmp 0 vcm 0 1
Eservop servop cmp outn outp 0.5
Eservon servon cmp outp outn 0.5
Lservop servop vgp 10
Lservon servon vgn 10

* replicas of Rz and C2 give their values at this corner
Vrz rzt 0 0.1
XRzref rzt 0 0 rppd w=2u l=19.25u
Vc2 c2t 0 pwl(0 0 30n 0.3)
XC2ref c2t 0 cap_cmim w=73u l=73u

.tran 5p 31n 0 20p
.control
run
let rz = 0.1/abs(i(Vrz)[length(time)-1])
meas tran ic2 avg i(Vc2) from=5n to=30n
let c2 = abs(ic2)/1e7

* switching instant: D at the DAC crosses mid-supply
let half = v(vddd)[0]/2
meas tran tsw when v(d)=$&half fall=1
let tq = tsw + 31.25n/4
let ta = tsw + 3n
meas tran ipb avg i(Vsensep) from=12n to=19n
meas tran inb avg i(Vsensen) from=12n to=19n
meas tran ipa avg i(Vsensep) from=$&ta to=$&tq
meas tran ina avg i(Vsensen) from=$&ta to=$&tq
let vdiff = v(outp)-v(outn)
meas tran vd0 find vdiff at=$&tsw
meas tran vdq find vdiff at=$&tq

* Ideal: dI (Rz + t/C2) from the switching instant, where dI is the change of
* the difference of the DAC currents into VGP and VGN, each averaged before the
* edge and from 3 ns after it (clear of the switching glitch) to T/4, and Rz, C2
* come from the replicas. The ramp part is removed from the measured change at
* T/4 and the rest is compared with dI Rz.
let di = (ipa - ipb) - (ina - inb)
let ramp = di*(tq - tsw)/c2
let step_ratio = (vdq - vd0 - ramp)/(di*rz)
let step_error_pct = 100*(step_ratio - 1)
let i2_ua = abs(di)/4*1e6
echo "rz_ohm = $&rz"
echo "c2_pf = $&c2"
echo "i2_ua = $&i2_ua"
echo "step_ratio = $&step_ratio"
echo "step_error_pct = $&step_error_pct"
.endc
.end
