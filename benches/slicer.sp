Ishwake slicer: comparator, clocking and DAC1 at one corner
.include benches/reference.inc

* supplies, with the comparator and clocking on their own sources for their currents
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDcmp vddd_cmp 0 {vddd}
VDDclk vddd_clk 0 {vddd}

* clock and power-down through kit buffers from 100 ps edges
.param T=31.25n t0=20n
Vclk clk_src 0 pulse(0 {vddd} {t0} 100p 100p {T/2-100p} {T})
Xclkb1 clk_b clk_src vddd 0 sg13g2_buf_1
Xclkb2 clk clk_b vddd 0 sg13g2_buf_4
Vpd pd_src 0 0
Xpdb pd pd_src vddd 0 sg13g2_buf_1

* differential input around VDDA/2, changed on the falling edges
* Cycles: -0.2 V, +1 mV, -1 mV, +0.2 V, -1 mV, -0.2 V, +1 mV, +0.1 mV, -0.1 mV, +0.1 mV, -0.2 V, +0.2 V
Vdiff dn 0 pwl(0 -0.2
+ {t0+0.5*T} -0.2   {t0+0.5*T+100p} 1m
+ {t0+1.5*T} 1m     {t0+1.5*T+100p} -1m
+ {t0+2.5*T} -1m    {t0+2.5*T+100p} 0.2
+ {t0+3.5*T} 0.2    {t0+3.5*T+100p} -1m
+ {t0+4.5*T} -1m    {t0+4.5*T+100p} -0.2
+ {t0+5.5*T} -0.2   {t0+5.5*T+100p} 1m
+ {t0+6.5*T} 1m     {t0+6.5*T+100p} 0.1m
+ {t0+7.5*T} 0.1m   {t0+7.5*T+100p} -0.1m
+ {t0+8.5*T} -0.1m  {t0+8.5*T+100p} 0.1m
+ {t0+9.5*T} 0.1m   {t0+9.5*T+100p} -0.2
+ {t0+10.5*T} -0.2  {t0+10.5*T+100p} 0.2)
Einp inp_s 0 vol='v(vdda)/2 + v(dn)/2'
Einn inn_s 0 vol='v(vdda)/2 - v(dn)/2'
* OTA2 output as seen by the comparator: 1 kOhm and 0.5 pF per side
Rsp inp_s inp 1k
Rsn inn_s inn 1k
Cinp inp 0 0.5p
Cinn inn 0 0.5p

* bias chain
Xref vdda ibias reference
Xbias vdda 0 ibias pd vcm ib1 ib2 in1 ip1 in2 ip2 bias

* slicer
Xcmp vddd_cmp 0 clkc inp inn q qb comparator
Xclk vddd_clk 0 clk pd q qb clkc d db dout clocking

* DACs into held virtual grounds
Xdac1 vdda 0 ip1 in1 d db vg1p vg1n pd dac
Xdac2 vdda 0 ip2 in2 d db vg2p vg2n pd dac
Vg1p vg1p 0 {vdd/2}
Vg1n vg1n 0 {vdd/2}
Vg2p vg2p 0 {vdd/2}
Vg2n vg2n 0 {vdd/2}

* DOUT load
Xload dload dloadn clk dout vddd vddd 0 sg13g2_dfrbp_1

* Start the retiming flops with the bit low. The operating point may otherwise
* leave D and DB equal, and the DAC's filtered gates then drift for microseconds.
.ic v(xclk.xflopd.net6)=1 v(xclk.xflopd.net4)=0 v(xclk.xflopd.net5)=0 v(xclk.xflopd.net2)=1
+ v(xclk.xflopdb.net6)=0 v(xclk.xflopdb.net4)=1 v(xclk.xflopdb.net5)=1 v(xclk.xflopdb.net2)=0

.options method=gear reltol=1e-4
.control
save v(vddd) v(clkc) v(q) v(d) v(db) v(inp) v(inn) v(dn) i(vg1p) i(vg1n) i(vddcmp) i(vddclk)
tran 0.2n 405n
let T = 31.25n
let t0 = 20n
let half = v(vddd)[0]/2

* decision time from the comparator clock to Q, on the 1 mV and 0.1 mV cycles that move Q
let dec_worst = 0
let small_worst = 0
foreach cycle 1 2 4 6 8 9
  let tr = t0 + $cycle*T - 2n
  meas tran tclk when v(clkc)=half rise=1 td=tr
  meas tran tq when v(q)=half cross=1 td=tclk
  let dt = tq - tclk
  if $cycle < 8
    if dt > dec_worst
      let dec_worst = dt
    end
  else
    if dt > small_worst
      let small_worst = dt
    end
  end
end
let decision_ns = dec_worst*1e9
let decision_small_ns = small_worst*1e9
echo "decision_ns = $&decision_ns"
echo "decision_small_ns = $&decision_small_ns"

* retimed bit 8 ns after each falling edge against the sign of the input
let errors = 0
let cycle = 0
while cycle < 12
  let ts = t0 + (cycle + 0.5)*T + 8n
  meas tran dval find v(d) at=ts
  meas tran sgn find v(dn) at=ts-10n
  if (dval > half) ne (sgn > 0)
    let errors = errors + 1
  end
  let cycle = cycle + 1
end
echo "retime_errors = $&errors"

* steered current from a D-high and a D-low cycle
let thi = t0 + 3.5*T + 20n
let tlo = t0 + 4.5*T + 20n
meas tran iph find i(vg1p) at=thi
meas tran inh find i(vg1n) at=thi
meas tran ipl find i(vg1p) at=tlo
meas tran inl find i(vg1n) at=tlo
let dac_current_ua = ((iph - inh) - (ipl - inl))/4*1e6
echo "dac_current_ua = $&dac_current_ua"

* OUTP current settling to 1 % of its step after each D crossing
let tolerance = 0.01*abs(iph - ipl)
let settle_worst = 0
foreach cycle 3 4 6 8
  let te = t0 + ($cycle + 0.5)*T
  meas tran tedge when v(d)=half cross=1 td=te
  meas tran ifinal find i(vg1p) at=te+T-1n
  let outside = (abs(i(vg1p) - ifinal) gt tolerance) * (time gt tedge) * (time lt te + T - 1n)
  let last = vecmax(outside*time)
  if last - tedge > settle_worst
    let settle_worst = last - tedge
  end
end
let dac_settle_ns = settle_worst*1e9
echo "dac_settle_ns = $&dac_settle_ns"

* D and DB crossing skew
let skew_worst = 0
foreach cycle 3 4 6 8
  let te = t0 + ($cycle + 0.5)*T
  meas tran td1 when v(d)=half cross=1 td=te
  meas tran td2 when v(db)=half cross=1 td=te
  if abs(td1 - td2) > skew_worst
    let skew_worst = abs(td1 - td2)
  end
end
let dskew_ps = skew_worst*1e12
echo "d_skew_ps = $&dskew_ps"

* differential kickback at the comparator input, from 1 ns before to 5 ns after each edge
let kick = abs(v(inp) - v(inn) - v(dn))
let kick_worst = 0
let cycle = 1
while cycle < 12
  let tr = t0 + cycle*T
  meas tran kick_max max kick from=tr-1n to=tr+5n
  if kick_max > kick_worst
    let kick_worst = kick_max
  end
  let cycle = cycle + 1
end
let kickback_mv = kick_worst*1e3
echo "kickback_mv = $&kickback_mv"

* block supply currents over the 12 clocks
meas tran icmp avg i(vddcmp) from=t0 to={t0+12*T}
meas tran iclk avg i(vddclk) from=t0 to={t0+12*T}
let comparator_ua = -icmp*1e6
let clocking_ua = -iclk*1e6
echo "comparator_supply_ua = $&comparator_ua"
echo "clocking_supply_ua = $&clocking_ua"
.endc
.end
