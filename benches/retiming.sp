Ishwake retiming: comparator and clocking with inputs that cross zero while the comparator decides
* supplies
VDDD vddd 0 {vddd}
VBENCH vbench 0 {vddd}

* clock and power-down as in the whole-modulator harness
.param T=31.25n
Vclk clk_src 0 pulse(0 {vddd} 0 100p 100p 15.525n {T})
Xclkbuf clk clk_src vbench 0 sg13g2_buf_4
Vpd pd_src 0 0
Xpdbuf pd pd_src vbench 0 sg13g2_buf_1

* The input is a sine that crosses zero once a clock at 1 mV/ns, the slope of the
* second integrator's ramp, each time 5 ps later against the rising edge, from
* 0.35 ns before the edge to 0.15 ns after it. Somewhere in that range every
* corner's comparator sees its balance point within a few microvolts.
.param slope=1e6 step=5p first=-0.355n
.param half={T+step} peak={slope*half/3.14159265}
Vdiff dn 0 sin(0 {peak} {0.5/half} 0 0 {-180*first/half})
Einp inp_s 0 vol='vddd/2 + v(dn)/2'
Einn inn_s 0 vol='vddd/2 - v(dn)/2'

* OTA2's output as the comparator sees it: 1 kOhm and 0.5 pF a side
Rsp inp_s inp 1k
Rsn inn_s inn 1k
Cinp inp 0 0.5p
Cinn inn 0 0.5p

Xcmp vddd 0 clkc inp inn q qb comparator
Xclk vddd 0 clk pd q qb clkc d db dout clocking

* both DACs' switch gates and wiring on D and DB, the DOUT load of the harness
Cd d 0 0.2p
Cdb db 0 0.2p
Cdout dout 0 2f

* start with the bit low, as the whole-modulator decks do
.ic v(xclk.xflopd.net6)={vddd} v(xclk.xflopd.net4)=0 v(xclk.xflopd.net5)=0 v(xclk.xflopd.net2)={vddd}
+ v(xclk.xflopdb.net6)=0 v(xclk.xflopdb.net4)={vddd} v(xclk.xflopdb.net5)={vddd} v(xclk.xflopdb.net2)=0

* the harness's solver and tolerances, under which the failing record was made
.options method=gear abstol=1e-9 vntol=1e-4 klu
.control
save v(vddd) v(d) v(db) v(xcmp.outp) v(xcmp.outn)
tran 1n 3.2u 0 1n
rusage time
wrdata codes.txt v(d) v(db)

* clocks whose StrongARM outputs are both still below 90 % of VDDD 0.5 ns before
* the retiming edge, so that the bench shows it reached the balanced case
let T = 31.25n
let high = 0.9*v(vddd)[0]
let unresolved = 0
let clock = 1
while clock < 101
  let tr = clock*T + 15.1n
  meas tran outp_end find v(xcmp.outp) at=tr
  meas tran outn_end find v(xcmp.outn) at=tr
  if (outp_end < high) & (outn_end < high)
    let unresolved = unresolved + 1
  end
  let clock = clock + 1
end
echo "unresolved_clocks = $&unresolved"
.endc
.end
