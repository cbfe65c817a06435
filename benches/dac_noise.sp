Ishwake DAC1 noise with its bias chain, the first integrator's noise, and IBIAS noise
.include reference.inc
.include ../circuits/int1.spice

* supplies and static bit
VDDA vdda 0 {vdd}
Vpd pd 0 0
Vd d 0 dc {vdd} ac 1
Vdb db 0 0

* bias chain, sense sources on the DAC1 lines
Xref vdda ibias reference
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias
Vsip ip1 ip1_dac 0
Vsin in1 in1_dac 0
Vip2 ip2 0 {vdd/2}
Vin2 in2 0 {vdd/2}
Vib2 ib2 0 {vdd/3}

* DAC1 on the bias block, outputs held at VDDA/2
Xdac1 vdda 0 ip1_dac in1_dac d db outp outn pd dac
Vop outp 0 {vdd/2}
Von outn 0 {vdd/2}

* the same cell on noiseless copies of its line currents, for its own share
Xown vdda 0 ip_own in_own d db ownp ownn pd dac
Iip ip_own 0 50u
Iin vdda in_own 50u
Vownp ownp 0 {vdd/2}
Vownn ownn 0 {vdd/2}

* differential output current, in amperes as volts; the control block refers it
* to the input through Rin,total at this corner
Hp sensep 0 Vop 1
Hn sensen 0 Von 1
Hop ownsensep 0 Vownp 1
Hon ownsensen 0 Vownn 1

* first integrator on the same bias block, 1 kOhm source per side, Rg returned
* to a quiet VDDA/2 as OTA2's outputs are in the loop
Vcm cm 0 {vdd/2}
Vin in_src cm dc 0 ac 1
Rsrcp in_src inp 1k
Rsrcn cm inn 1k
Xint1 vdda 0 inp inn out1p out1n vg1p vg1n cm cm vcm ib1 pd int1

* a second reference into a fixed pin voltage, for the IBIAS noise itself
Xrefn vdda ibias_n reference
Vpin ibias_n 0 0.55
Hpin pinsense 0 Vpin 1

* Rin replica, the same rppd as the first integrator's input resistor: its value
* plus the 1 kOhm source is Rin,total at this corner, and it is checked for
* thermal noise against an ideal resistor
Vrt rtest 0 0
XRt rtest rtsense 0 rppd w=2u l=69.4u b=0
Vrts rtsense 0 0
Hrt rtout 0 Vrts 1
Rideal rid 0 9k
Vrid rid 0 0
Hrid ridout 0 Vrid 1

* KLU gives wrong .noise results
.options sparse
.control
op
let ipref = i(vsip)
let inref = i(vsin)
alter iip dc = -ipref
alter iin dc = inref
alter vrt dc = 0.1
op
let dac1_current_ua = (i(vop) - i(von))/2*1e6
echo "dac1_current_ua = $&dac1_current_ua"
let rscale = sqrt(0.1/i(vrts)/9k)
set rscale = "$&rscale"
let rin_total_ohm = 0.1/abs(i(vrts)) + 1k
echo "rin_total_ohm = $&rin_total_ohm"
set rin_total = "$&rin_total_ohm"
alter vrt dc = 0

* DAC1 with its chain: spot densities, in band and 2 to 16 MHz, averaged in power
noise v(sensep,sensen) Vd dec 20 1k 20meg
setplot previous
let f = frequency
let s = (onoise_spectrum*$rin_total)^2
let n = length(f)
let spots = vector(3)
let spotf = vector(3)
let spotf[0] = 100k
let spotf[1] = 1meg
let spotf[2] = 16meg
let lo = vector(2)
let hi = vector(2)
let lo[0] = 1k
let hi[0] = 250k
let lo[1] = 2meg
let hi[1] = 16meg
let area = vector(2)*0
let k = 1
while k < n
  let j = 0
  while j < 3
    if (f[k-1] < spotf[j]) and (f[k] >= spotf[j])
      let spots[j] = s[k-1] + (s[k] - s[k-1])*(spotf[j] - f[k-1])/(f[k] - f[k-1])
    end
    let j = j + 1
  end
  let j = 0
  while j < 2
    let a = max(f[k-1], lo[j])
    let b = min(f[k], hi[j])
    if b > a
      let sa = s[k-1] + (s[k] - s[k-1])*(a - f[k-1])/(f[k] - f[k-1])
      let sb = s[k-1] + (s[k] - s[k-1])*(b - f[k-1])/(f[k] - f[k-1])
      let area[j] = area[j] + 0.5*(sa + sb)*(b - a)
    end
    let j = j + 1
  end
  let k = k + 1
end
let dens = sqrt(spots)*1e9
let band = sqrt(area/(hi - lo))*1e9
let dac1_noise_100k_nv = dens[0]
let dac1_noise_1m_nv = dens[1]
let dac1_noise_16m_nv = dens[2]
let dac1_noise_nv = band[0]
let dac1_hf_noise_nv = band[1]
let dac1_estimate_nv = sqrt((0.35*band[0])^2 + band[1]^2)
echo "dac1_noise_100k_nv = $&dac1_noise_100k_nv"
echo "dac1_noise_1m_nv = $&dac1_noise_1m_nv"
echo "dac1_noise_16m_nv = $&dac1_noise_16m_nv"
echo "dac1_noise_nv = $&dac1_noise_nv"
echo "dac1_hf_noise_nv = $&dac1_hf_noise_nv"
echo "dac1_estimate_nv = $&dac1_estimate_nv"
set estimate = "$&dac1_estimate_nv"

* DAC1's own devices alone, in band
noise v(ownsensep,ownsensen) Vd dec 20 1k 250k
setplot previous
let f = frequency
let s = (onoise_spectrum*$rin_total)^2
let n = length(f)
let area = 0
let k = 1
while k < n
  let area = area + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let dac1_own_noise_nv = sqrt(area/(f[n-1] - f[0]))*1e9
echo "dac1_own_noise_nv = $&dac1_own_noise_nv"

* Rin and OTA1, input-referred, in band, and the total with DAC1's estimate
noise v(out1p,out1n) Vin dec 20 1k 250k
setplot previous
let f = frequency
let s = inoise_spectrum^2
let n = length(f)
let area = 0
let k = 1
while k < n
  let area = area + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let rin_ota1_noise_nv = sqrt(area/(f[n-1] - f[0]))*1e9

* spot densities at 10 kHz and at the top, for the model's white level and 1/f corner
let rin_ota1_noise_10k_nv = sqrt(s[20])*1e9
let rin_ota1_noise_top_nv = sqrt(s[n-1])*1e9
let rin_ota1_noise_top_hz = f[n-1]
echo "rin_ota1_noise_10k_nv = $&rin_ota1_noise_10k_nv"
echo "rin_ota1_noise_top_nv = $&rin_ota1_noise_top_nv"
echo "rin_ota1_noise_top_hz = $&rin_ota1_noise_top_hz"
let total_noise_nv = sqrt(rin_ota1_noise_nv^2 + $estimate^2)
echo "rin_ota1_noise_nv = $&rin_ota1_noise_nv"
echo "total_noise_nv = $&total_noise_nv"

* IBIAS current noise of the bench reference, in band
noise v(pinsense) Vd dec 20 1k 250k
setplot previous
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let area = 0
let k = 1
while k < n
  let area = area + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let ibias_noise_pa = sqrt(area/(f[n-1] - f[0]))*1e12
echo "ibias_noise_pa = $&ibias_noise_pa"

* rppd thermal noise against the ideal resistor, scaled to the rppd value
noise v(rtout) Vd lin 2 100k 110k
setplot previous
let nr = onoise_spectrum[0]
set nr = "$&nr"
noise v(ridout) Vd lin 2 100k 110k
setplot previous
let ni = onoise_spectrum[0]
let rppd_thermal_ratio = $nr/ni*$rscale
echo "rppd_thermal_ratio = $&rppd_thermal_ratio"
.endc
.end
