* Ishwake switched bias distribution
.subckt bias VDDA VSSA IBIAS PD VCM IB1 IB2 IN1 IP1 IN2 IP2

* power-down inverter
Xpdb pdb PD VDDA VSSA sg13g2_inv_1

* reference input, opened in power-down
XMin IBIAS pdb nref VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u/2u NMOS fingers, 7 per 10 uA: strong inversion keeps mirror noise and
* mismatch low, and equal fingers keep the ratios free of narrow-width error
XMref nref nref VSSA VSSA sg13_lv_nmos w=7u l=2u ng=7 ad=2.1p as=2.1p pd=11.8u ps=11.8u
XMclampn nref PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS reference branch
XMpsw pfold pdb nsw_p VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpfold nsw_p nref VSSA VSSA sg13_lv_nmos w=7u l=2u ng=7 ad=2.1p as=2.1p pd=11.8u ps=11.8u
* 2u/2u PMOS fingers, 7 per 10 uA
XMpref pfold pfold VDDA VDDA sg13_lv_pmos w=14u l=2u ng=7 ad=4.2p as=4.2p pd=18.8u ps=18.8u
XMclampp pfold pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sourced lines: OTA1, OTA2, DAC1 sink ref (35 fingers), DAC2 sink ref (6 fingers)
XMib1 ib1_s pfold VDDA VDDA sg13_lv_pmos w=14u l=2u ng=7 ad=4.2p as=4.2p pd=18.8u ps=18.8u
XSib1 IB1 PD ib1_s VDDA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMib2 ib2_s pfold VDDA VDDA sg13_lv_pmos w=14u l=2u ng=7 ad=4.2p as=4.2p pd=18.8u ps=18.8u
XSib2 IB2 PD ib2_s VDDA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMin1 in1_s pfold VDDA VDDA sg13_lv_pmos w=70u l=2u ng=35 ad=21p as=21p pd=91.6u ps=91.6u
XSin1 IN1 PD in1_s VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMin2 in2_s pfold VDDA VDDA sg13_lv_pmos w=12u l=2u ng=6 ad=3.6p as=3.6p pd=16.2u ps=16.2u
XSin2 IN2 PD in2_s VDDA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* sunk lines: DAC1 source ref (35 fingers), DAC2 source ref (6 fingers)
XMip1 ip1_s nref VSSA VSSA sg13_lv_nmos w=35u l=2u ng=35 ad=10.5p as=10.5p pd=56.6u ps=56.6u
XSip1 IP1 pdb ip1_s VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMip2 ip2_s nref VSSA VSSA sg13_lv_nmos w=6u l=2u ng=6 ad=1.8p as=1.8p pd=10.2u ps=10.2u
XSip2 IP2 pdb ip2_s VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* line clamps to the off rails
XCib1 IB1 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCib2 IB2 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCin1 IN1 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCin2 IN2 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCip1 IP1 pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCip2 IP2 pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* VCM divider, 100 kOhm Thevenin, opened in power-down
XSvt vcm_t PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRvt vcm_t VCM VSSA rppd w=0.5u l=48u b=7
XRvb VCM vcm_b VSSA rppd w=0.5u l=48u b=7
XSvb vcm_b pdb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1 pF keeps VCM quiet against CMFB kickback, 100 ns settling
XCvcm VCM VSSA cap_cmim w=26u l=26u

* wire estimates
Cw_nref nref VSSA 10f
Cw_pfold pfold VSSA 15f
Cw_ib1 IB1 VSSA 20f
Cw_ib2 IB2 VSSA 20f
Cw_in1 IN1 VSSA 20f
Cw_ip1 IP1 VSSA 20f
Cw_in2 IN2 VSSA 20f
Cw_ip2 IP2 VSSA 20f
Cw_vcm VCM VSSA 30f
.ends bias
