OTA1 open-loop gain across the output range with the R2 load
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

* OTA1 loaded by R2 into the second integrator's virtual ground
XOTA vdda 0 inp inn outp outn vcm ib1 pd ota1
VX vcmx 0 {vcm0}
XR2P outp vcmx 0 rppd w=1u l=90.4u b=0
XR2N outn vcmx 0 rppd w=1u l=90.4u b=0

* input drive
* A DC servo holds the differential output at vt, and the huge inductor
* opens it for the AC gain measurement at 10 Hz.
VT vt 0 0
EOUT vod 0 outp outn 1
EERR err 0 vt vod 1
LSRV err srv 1e9
RSRV srv 0 1
VAC vid srv 0 ac 1
VCMIN cmin 0 {vcm0}
EINP inp cmin vid 0 0.5
EINN inn cmin vid 0 -0.5

.control
set num_threads=1
let targets = vector(11)/10 - 0.5
let gains = vector(11)
let outs = vector(11)
let k = 0
while k < 11
  let vtk = targets[k]
  alter vt dc = $&vtk
  op
  let outs[k] = v(outp) - v(outn)
  ac lin 1 10 10
  let gains[k] = db(mag(v(outp) - v(outn)))
  let gk = gains[k]
  let vodk = outs[k]
  echo "point: $&vodk V out, $&gk dB"
  let k = k + 1
end
let gain_min_db = vecmin(gains)
let gain_mid_db = gains[5]
echo "gain_min_db = $&gain_min_db"
echo "gain_mid_db = $&gain_mid_db"
.endc
.end
