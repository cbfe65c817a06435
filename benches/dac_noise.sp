Ishwake DAC1 output noise with its bias chain, static D
.include benches/reference.inc

* supplies and static bit
VDDA vdda 0 {vdd}
Vpd pd 0 0
Vd d 0 dc {vdd} ac 1
Vdb db 0 0

* bias chain, sense sources on the DAC1 reference lines
Xref vdda ibias reference
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias
Vsip ip1 ip1_dac 0
Vsin in1 in1_dac 0

* DAC1 on the bias block, outputs held at VDDA/2
Xdac1 vdda 0 ip1_dac in1_dac d db outp outn pd dac
Vop outp 0 {vdd/2}
Von outn 0 {vdd/2}

* the same cell on noiseless copies of the reference currents, for its own share
Xown vdda 0 ip_own in_own d db ownp ownn pd dac
Iip ip_own 0 50u
Iin vdda in_own 50u
Vownp ownp 0 {vdd/2}
Vownn ownn 0 {vdd/2}

* 10 kOhm transresistance refers the differential output current to the input
Hp sensep 0 Vop 10k
Hn sensen 0 Von 10k
Hop ownsensep 0 Vownp 10k
Hon ownsensen 0 Vownn 10k

* KLU gives wrong .noise results
.options sparse
.control
op
let ipref = i(vsip)
let inref = i(vsin)
alter iip dc = -ipref
alter iin dc = inref
op
let dac1_current_ua = (i(vop) - i(von))/2*1e6
let own_current_ua = (i(vownp) - i(vownn))/2*1e6
echo "dac1_current_ua = $&dac1_current_ua"
echo "own_current_ua = $&own_current_ua"

* in-band average density, with the 1/f share from a least-squares fit of A/f + B
noise v(sensep,sensen) Vd dec 40 1k 250k
setplot previous
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let x = 1/f
let sx = mean(x)*n
let sxx = mean(x*x)*n
let sy = mean(s)*n
let sxy = mean(x*s)*n
let a = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let area = 0
let k = 1
while k < n
  let area = area + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let density = sqrt(area/(f[n-1] - f[0]))*1e9
let flicker = 100*a*ln(f[n-1]/f[0])/area
echo "dac1_noise_nv = $&density"
echo "dac1_flicker_pct = $&flicker"

* DAC1's own devices alone
noise v(ownsensep,ownsensen) Vd dec 40 1k 250k
setplot previous
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let x = 1/f
let sx = mean(x)*n
let sxx = mean(x*x)*n
let sy = mean(s)*n
let sxy = mean(x*s)*n
let a = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let area = 0
let k = 1
while k < n
  let area = area + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let density = sqrt(area/(f[n-1] - f[0]))*1e9
let flicker = 100*a*ln(f[n-1]/f[0])/area
echo "dac1_own_noise_nv = $&density"
echo "dac1_own_flicker_pct = $&flicker"
.endc
.end
