OTA2 loop gain in the second integrator, differential and common mode
.include reference.inc
.include ../circuits/int2.spice
.options method=gear

* supplies and bias
Vdda vdda 0 {vdd}
Vpd pd 0 0
Xref vdda ibias reference
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias

* first integrator held at VCM, low impedance
Efar far 0 vcm 0 1

Xint vdda 0 far far outp outn vgp vgn vcm ib2 pd int2

* DAC2 parked with D high
Vd d 0 {vdd}
Vdb db 0 0
Xdac vdda 0 ip2 in2 d db vgp vgn pd dac

* comparator input estimate
Ccmpp outp 0 20f
Ccmpn outn 0 20f

* The integrator has no DC feedback, so these inductors carry DAC2's standing
* current at the operating point and drop out of the loop above a few hundred hertz.
* They close the loop for the differential mode only and hold VG's common mode at
* VCM. Tied straight to the outputs they let the operating point latch with the
* input pair off.
Ecmp cmp 0 vcm 0 1
Eservop servop cmp outn outp 0.5
Eservon servon cmp outp outn 0.5
Lservop servop vgp 1e6
Lservon servon vgn 1e6

* current injections, one pair at a time
Igp 0 vgp dc 0 ac 1
Ign 0 vgn dc 0 ac 1 180
Iop 0 outp dc 0 ac 0
Ion 0 outn dc 0 ac 0
Ics 0 xint.xota.cms dc 0 ac 0

* The loop lives inside int2 and ota2, so we do not cut it. Each node pair is
* driven in turn by a current, and the loop gain is minus the product of the
* two voltage ratios. Grounding either node of a pair opens the loop, so the
* product has the closed loop's poles. With the CMFB sense node held, the input
* pair's CM path through C2 and the tail stays below unity, so the CM return
* ratio has no right-half-plane poles.
.save v(outp) v(outn) v(vgp) v(vgn) v(xint.xota.cms)
.control
op

* differential: OTA inputs against OTA outputs
ac dec 40 10k 3g
let gain = (v(outp)-v(outn))/(v(vgp)-v(vgn))
alter @Igp[acmag]=0
alter @Ign[acmag]=0
alter @Iop[acmag]=1
alter @Ion[acmag]=-1
ac dec 40 10k 3g
let ret = (v(vgp)-v(vgn))/(v(outp)-v(outn))
let lg = -ac1.gain*ret
wrdata loop_dm.txt lg

* common mode: OTA outputs against the CMFB sense node
alter @Ion[acmag]=1
ac dec 40 10k 3g
let ret = 2*v(xint.xota.cms)/(v(outp)+v(outn))
alter @Iop[acmag]=0
alter @Ion[acmag]=0
alter @Ics[acmag]=1
ac dec 40 10k 3g
let gain = (v(outp)+v(outn))/(2*v(xint.xota.cms))
let lg = -gain*ac3.ret
wrdata loop_cm.txt lg
.endc
.end
