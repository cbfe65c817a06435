* Ishwake first OTA, two-stage Miller with output CMFB
.subckt ota1 VDDA VSSA INP INN OUTP OUTN VCM IB PD

* power-down inverter
XPDINV PDB PD VDDA VSSA sg13g2_inv_1

* bias input, 10 uA into our own diode
* Every branch below carries a short series switch at the same current density,
* so mirror ratios hold and PD cuts the path. Long devices leak too much at 125 C.
XMBD IB IB NBS VSSA sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u
XMBDS NBS PDB VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=2.68u ps=2.68u
XMBOFF IB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u

* input stage
* tail 100 uA, ten fingers of the diode
XMT TAIL IB TS VSSA sg13_lv_nmos w=40u l=1u ng=10 ad=6.8p as=8.16p pd=3.4u ps=12.1u
XMTS TS PDB VSSA VSSA sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=3.4u ps=8.08u
* pair near weak inversion, 40 um2 each for offset
XM1 C1N INP TAIL VSSA sg13_lv_nmos w=40u l=1u ng=4 ad=6.8p as=10.2p pd=1.36u ps=22u
XM2 C1P INN TAIL VSSA sg13_lv_nmos w=40u l=1u ng=4 ad=6.8p as=10.2p pd=1.36u ps=22u
* Cascodes are needed because long NMOS here has a gm/gds of only 25 to 35.
XM1C D1N VBC C1N VSSA sg13_lv_nmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=1.36u ps=22u
XM2C D1P VBC C1P VSSA sg13_lv_nmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=1.36u ps=22u
* loads, 2 um long for output resistance and 1/f noise
XM3 D1N CMB VDDA VDDA sg13_lv_pmos w=96u l=2u ng=12 ad=16.3p as=19p pd=4.08u ps=20.8u
XM4 D1P CMB VDDA VDDA sg13_lv_pmos w=96u l=2u ng=12 ad=16.3p as=19p pd=4.08u ps=20.8u

* cascode gate
* A ratio of 0.71 VDDA keeps both the pair and the cascodes saturated from
* ss_m40 to ff_125, because the input common mode tracks VDDA/2.
XMBCS VBT PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.68u ps=1.68u
XRBT VBT VBC VSSA rppd w=0.5u l=42u b=7
XRBB VBC VSSA VSSA rppd w=0.5u l=41u b=19
XCBC VBC VSSA cap_cmim w=18.3u l=18.3u

* first-stage common mode
* The 1 MOhm midpoint sets the load gates. The caps across it keep the loads
* diode-like for common mode above 300 kHz. Without them, C1 and the tail
* close a positive common-mode loop around 2 MHz. We make them 0.6 pF, twice
* what the schematic needs, to keep that loop stable against a few fF of
* wiring coupling from the outputs into CMB.
XRB1 D1N CMB VSSA rppd w=0.5u l=48u b=39
XRB2 D1P CMB VSSA rppd w=0.5u l=48u b=39
XCB1 D1N CMB cap_cmim w=16u l=25u
XCB2 D1P CMB cap_cmim w=16u l=25u

* output stage, about 220 uA a side at tt
XM5 OUTP D1N VDDA VDDA sg13_lv_pmos w=192u l=1u ng=24 ad=32.6p as=35.4p pd=8.16u ps=24.8u
XM6 OUTN D1P VDDA VDDA sg13_lv_pmos w=192u l=1u ng=24 ad=32.6p as=35.4p pd=8.16u ps=24.8u
* sinks mirror the CMFB diode eight times
XM7 OUTP NC S7 VSSA sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u
XM8 OUTN NC S8 VSSA sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u
XM7S S7 PDB VSSA VSSA sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u
XM8S S8 PDB VSSA VSSA sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u

* Miller compensation
* 1.35 pF with 1.2 kOhm, set for 60 deg at ff_m40, where the crossover is highest
XRZP D1N ZP VSSA rppd w=1u l=4.4u b=0
XRZN D1P ZN VSSA rppd w=1u l=4.4u b=0
XCCP ZP OUTP cap_cmim w=30u l=30u
XCCN ZN OUTN cap_cmim w=30u l=30u

* output common-mode sense, 200 kOhm with feedforward caps
XRS1 OUTP SENSE VSSA rppd w=0.5u l=39u b=9
XRS2 OUTN SENSE VSSA rppd w=0.5u l=39u b=9
XCS1 OUTP SENSE cap_cmim w=8u l=8u
XCS2 OUTN SENSE cap_cmim w=8u l=8u

* CMFB amplifier
* tail 20 uA
XMCT CT IB CTS VSSA sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMCTS CTS PDB VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMC1 DC1 SENSE CT VSSA sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=10.7u ps=10.7u
XMC2 DC2 VCM CT VSSA sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=10.7u ps=10.7u
XMC3 DC1 DC1 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u
XMC4 DC2 DC2 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u
* twice the sense-side current into the sink diode
XMC5 NC DC1 VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMC6 NC NC NCS VSSA sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u
XMC6S NCS PDB VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=4.68u ps=4.68u

* power-down clamps
* The first-stage outputs go to VDDA, so the output devices are off and the
* integrator's reset switches define the outputs.
XMOFF1 D1N PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.68u ps=1.68u
XMOFF2 D1P PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.68u ps=1.68u
XMOFF3 CMB PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=1.68u ps=1.68u
XMOFF4 DC1 PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XMOFF5 DC2 PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u
XMOFF6 NC PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.18u ps=1.18u

.ends ota1
