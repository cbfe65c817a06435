* Ishwake switched bias distribution
.subckt bias VDDA VSSA IBIAS PD VCM IB1 IB2 IN1 IP1 IN2 IP2

* power-down inverter
Xpdb pdb PD VDDA VSSA sg13g2_inv_1

* Each mirror is a self-biased cascode. The cascode gates sit on the line that
* feeds the reference and the main gates one Rb drop below it, so every main
* drain is held at the reference's voltage whatever the load. Fingers carry
* 10/7 uA, so the ratios are finger counts (7 for 10 uA, 14 for 20 uA, 35 for
* 50 uA, 6 for 8.57 uA), and the degeneration resistors scale with them.

* NMOS reference on IBIAS
* The pin is pulled to VDDA in power-down and the TG before Rb opens, so the
* pin's charge helps nref up at wake-up instead of the 10 uA alone. The TG's
* PMOS well sits on the pin, the higher side in power-down.
XCpin IBIAS pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTnn IBIAS pdb nrb VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTnp IBIAS PD nrb IBIAS sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRnb nrb nref VSSA rppd w=1u l=8u
XMnrc nref IBIAS n_e VSSA sg13_lv_nmos w=56u l=0.5u ng=7 ad=10.9p as=10.9p pd=10.7u ps=10.7u
XSnr n_e pdb n_d VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u/6u fingers keep the main near 0.3 V drain-source at ff_125, where a
* shorter or wider one leaves the NMOS out of its flat region.
* The main is two stacked 14-finger halves, the same W/L on four times the
* gate area, to cut its flicker noise, which every line copies. A stack passes
* about 0.4 % less than single fingers. Rnr is 0.3 um longer than the unit,
* which makes up for it and centres full scale over the corners.
XMnr n_d nref n_m VSSA sg13_lv_nmos w=14u l=6u ng=14 ad=2.38p as=2.72p pd=4.76u ps=7.44u
XMnr2 n_m nref n_s VSSA sg13_lv_nmos w=14u l=6u ng=14 ad=2.38p as=2.72p pd=4.76u ps=7.44u
XRnr n_s VSSA VSSA rppd w=1u l=18.3u
XCnr nref PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DAC1 source reference, 50 uA
XMip1c IP1 IBIAS ip1_e VSSA sg13_lv_nmos w=280u l=0.5u ng=35 ad=49p as=49p pd=20.2u ps=20.2u
XSip1 ip1_e pdb ip1_d VSSA sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMip1 ip1_d nref ip1_s VSSA sg13_lv_nmos w=35u l=6u ng=35 ad=6.12p as=6.12p pd=13.2u ps=13.2u
XRip1a ip1_s VSSA VSSA rppd w=1u l=18u
XRip1b ip1_s VSSA VSSA rppd w=1u l=18u
XRip1c ip1_s VSSA VSSA rppd w=1u l=18u
XRip1d ip1_s VSSA VSSA rppd w=1u l=18u
XRip1e ip1_s VSSA VSSA rppd w=1u l=18u

* DAC2 source reference, 8.57 uA
XMip2c IP2 IBIAS ip2_e VSSA sg13_lv_nmos w=48u l=0.5u ng=6 ad=8.16p as=10.9p pd=2.04u ps=18.7u
XSip2 ip2_e pdb ip2_d VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMip2 ip2_d nref ip2_s VSSA sg13_lv_nmos w=6u l=6u ng=6 ad=1.02p as=1.36p pd=2.04u ps=4.72u
XRip2 ip2_s VSSA VSSA rppd w=1u l=21u

* feed of the PMOS reference, 20 uA
XMpfc pfold IBIAS pf_e VSSA sg13_lv_nmos w=112u l=0.5u ng=14 ad=19p as=21.8p pd=4.76u ps=21.4u
XSpf pf_e pdb pf_d VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMpf pf_d nref pf_s VSSA sg13_lv_nmos w=14u l=6u ng=14 ad=2.38p as=2.72p pd=4.76u ps=7.44u
XRpfa pf_s VSSA VSSA rppd w=1u l=18u
XRpfb pf_s VSSA VSSA rppd w=1u l=18u

* sourced line clamps
XCip1 IP1 pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCip2 IP2 pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS reference on pfold
* It runs at 20 uA because at 10 uA its 7 pF of gates settled last at wake-up.
* pfold rests at VSSA and pg at VDDA in power-down, and they share charge
* through the TG at wake-up.
XCpfold pfold PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTpn pfold pdb prb VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTpp pfold PD prb prb sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRpb pg prb VSSA rppd w=1u l=20u
* stacked halves as in the NMOS reference, Rpr 0.2 um longer for the same reason
XRpra VDDA p_s VSSA rppd w=1u l=24.2u
XRprb VDDA p_s VSSA rppd w=1u l=24.2u
XMpr p_d pg p_m VDDA sg13_lv_pmos w=112u l=2u ng=28 ad=19p as=20.4p pd=9.52u ps=18.2u
XMpr2 p_m pg p_s VDDA sg13_lv_pmos w=112u l=2u ng=28 ad=19p as=20.4p pd=9.52u ps=18.2u
XSpr p_d PD p_e VDDA sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMprc pg pfold p_e p_e sg13_lv_pmos w=56u l=0.5u ng=14 ad=9.52p as=10.9p pd=4.76u ps=13.4u
XCpg pg pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OTA1 and OTA2 bias, 10 uA each
XRib1 VDDA ib1_s VSSA rppd w=1u l=24u
XMib1 ib1_d pg ib1_s VDDA sg13_lv_pmos w=28u l=2u ng=7 ad=5.44p as=5.44p pd=6.72u ps=6.72u
XSib1 ib1_d PD ib1_e VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMib1c IB1 pfold ib1_e ib1_e sg13_lv_pmos w=28u l=0.5u ng=7 ad=5.44p as=5.44p pd=6.72u ps=6.72u
XRib2 VDDA ib2_s VSSA rppd w=1u l=24u
XMib2 ib2_d pg ib2_s VDDA sg13_lv_pmos w=28u l=2u ng=7 ad=5.44p as=5.44p pd=6.72u ps=6.72u
XSib2 ib2_d PD ib2_e VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMib2c IB2 pfold ib2_e ib2_e sg13_lv_pmos w=28u l=0.5u ng=7 ad=5.44p as=5.44p pd=6.72u ps=6.72u

* DAC1 sink reference, 50 uA
XRin1a VDDA in1_s VSSA rppd w=1u l=24u
XRin1b VDDA in1_s VSSA rppd w=1u l=24u
XRin1c VDDA in1_s VSSA rppd w=1u l=24u
XRin1d VDDA in1_s VSSA rppd w=1u l=24u
XRin1e VDDA in1_s VSSA rppd w=1u l=24u
XMin1 in1_d pg in1_s VDDA sg13_lv_pmos w=140u l=2u ng=35 ad=24.5p as=24.5p pd=16.2u ps=16.2u
XSin1 in1_d PD in1_e VDDA sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.7u ps=40.7u
XMin1c IN1 pfold in1_e in1_e sg13_lv_pmos w=140u l=0.5u ng=35 ad=24.5p as=24.5p pd=16.2u ps=16.2u

* DAC2 sink reference, 8.57 uA
XRin2 VDDA in2_s VSSA rppd w=1u l=28u
XMin2 in2_d pg in2_s VDDA sg13_lv_pmos w=24u l=2u ng=6 ad=4.08p as=5.44p pd=2.04u ps=10.7u
XSin2 in2_d PD in2_e VDDA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMin2c IN2 pfold in2_e in2_e sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=5.44p pd=2.04u ps=10.7u

* sunk line clamps
XCib1 IB1 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCib2 IB2 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCin1 IN1 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCin2 IN2 PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* VCM divider, 100 kOhm Thevenin, opened in power-down
XSvt vcm_t PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRvt vcm_t VCM VSSA rppd w=0.5u l=48u b=7
XRvb VCM vcm_b VSSA rppd w=0.5u l=48u b=7
XSvb vcm_b pdb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1 pF keeps VCM quiet against CMFB kickback, 100 ns settling
XCvcm VCM VSSA cap_cmim w=26u l=26u

* wire estimates
Cw_nref nref VSSA 15f
Cw_pfold pfold VSSA 15f
Cw_pg pg VSSA 15f
Cw_ib1 IB1 VSSA 20f
Cw_ib2 IB2 VSSA 20f
Cw_in1 IN1 VSSA 20f
Cw_ip1 IP1 VSSA 20f
Cw_in2 IN2 VSSA 20f
Cw_ip2 IP2 VSSA 20f
Cw_vcm VCM VSSA 30f
.ends bias
