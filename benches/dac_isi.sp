Ishwake DAC1 charge per rising and falling transition, driven through the clocking cell
.param T=31.25n t0=2n

* supplies; the bench cells have their own
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VBENCH vbench 0 {vddd}
Vpd pd 0 0

* DAC reference lines at 50 uA and 8.57 uA (typical), tracking 1/R of rppd as
* the bias block's do. The bias block's cascoded outputs are high-impedance
* current sources, so ideal copies stand in for them and save two thirds of the
* run time.
Vline line 0 0.45
XRline line 0 0 rppd w=2u l=69.4u b=0
Fip1 0 ip1 Vline 1
Fin1 in1 0 Vline 1
Fip2 0 ip2 Vline {6/35}
Fin2 in2 0 Vline {6/35}

* clock through a kit buffer from 100 ps edges
Vclk clk_src 0 pulse(0 {vddd} {t0} 100p 100p {T/2-100p} {T})
Xclkbuf clk clk_src vbench 0 sg13g2_buf_4

* comparator outputs, changed 1 ns after the rising edges: bits 0 1 1 0 1 0 0
Vq q_src 0 pwl(0 0 {t0+T+1n} 0 {t0+T+1.1n} {vddd} {t0+3*T+1n} {vddd} {t0+3*T+1.1n} 0
+ {t0+4*T+1n} 0 {t0+4*T+1.1n} {vddd} {t0+5*T+1n} {vddd} {t0+5*T+1.1n} 0)
Vqb qb_src 0 pwl(0 {vddd} {t0+T+1n} {vddd} {t0+T+1.1n} 0 {t0+3*T+1n} 0 {t0+3*T+1.1n} {vddd}
+ {t0+4*T+1n} {vddd} {t0+4*T+1.1n} 0 {t0+5*T+1n} 0 {t0+5*T+1.1n} {vddd})
Xqbuf q q_src vbench 0 sg13g2_buf_1
Xqbbuf qb qb_src vbench 0 sg13g2_buf_1

* retiming and drivers, both DACs on D and DB as in the loop
Xclk vddd 0 clk pd q qb clkc d db dout clocking
Cw_d d 0 25f
Cw_db db 0 25f
Cdout dout 0 10f
Xdac1 vdda 0 ip1 in1 d db vg1p vg1n pd dac
Xdac2 vdda 0 ip2 in2 d db vg2p vg2n pd dac
Vg1p vg1p 0 {vdd/2}
Vg1n vg1n 0 {vdd/2}
Vg2p vg2p 0 {vdd/2}
Vg2n vg2n 0 {vdd/2}

* The operating point would otherwise pick either state of the retiming flops,
* and a reset would leave D and DB both low. Both collapse one side of the DAC,
* which then takes microseconds to recover. These start it with the bit low.
.ic v(xclk.xflopd.net6)=1 v(xclk.xflopd.net4)=0 v(xclk.xflopd.net5)=0 v(xclk.xflopd.net2)=1
+ v(xclk.xflopdb.net6)=0 v(xclk.xflopdb.net4)=1 v(xclk.xflopdb.net5)=1 v(xclk.xflopdb.net2)=0

.options method=gear reltol=1e-4 chgtol=1e-16
.control
save i(vg1p) i(vg1n) v(clk)
set tmax = 1n
tran 10p 191n 0 $tmax
let T = 31.25n
let t0 = 2n
let half = vecmax(v(clk))/2
let idac = (i(vg1p) - i(vg1n))/2

* static I1 in the middle of the last, steady bit
meas tran ilow avg idac from={t0+6*T-8n} to={t0+6*T-2n}
let i1 = abs(ilow)

* Over a window of one clock centred on the nominal instant, the ideal NRZ step
* integrates to zero, so each integral is that transition's charge error.
let qrise = 0
let qfall = 0
foreach k 2 5
  meas tran tnom when v(clk)=half fall=$k
  meas tran qk integ idac from={tnom-T/2} to={tnom+T/2}
  let qrise = qrise + qk/2
end
foreach k 4 6
  meas tran tnom when v(clk)=half fall=$k
  meas tran qk integ idac from={tnom-T/2} to={tnom+T/2}
  let qfall = qfall + qk/2
end

let rise_fc = qrise*1e15
let fall_fc = qfall*1e15
let delay_ps = (qfall - qrise)/(4*i1)*1e12
let asymmetry = (qrise + qfall)/(i1*T)
let i1_ua = i1*1e6
echo "i1_ua = $&i1_ua"
echo "rise_charge_fc = $&rise_fc"
echo "fall_charge_fc = $&fall_fc"
echo "delay_ps = $&delay_ps"
echo "asymmetry = $&asymmetry"
let asymmetry_size = abs(asymmetry)
echo "asymmetry_size = $&asymmetry_size"
.endc
.end
