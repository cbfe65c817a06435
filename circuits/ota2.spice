* Ishwake second OTA
.subckt ota2 VDDA VSSA INP INN OUTP OUTN VCM IB PD

* power-down inverter
Xpdb pdb PD VDDA VSSA sg13g2_inv_1

* bias termination
* 4u/1u per 10 uA everywhere below, so the mirrors match in L
XMb0 IB IB b0s VSSA sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSb0 b0s pdb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
* 25 uA a side in 40u/1u sits near weak inversion, so the tail keeps its headroom at ss_m40
XM1 xn INP tail VSSA sg13_lv_nmos w=40u l=1u ng=8 ad=8p as=8p pd=48u ps=48u
XM2 xp INN tail VSSA sg13_lv_nmos w=40u l=1u ng=8 ad=8p as=8p pd=48u ps=48u
* The tail is three 60u/1u devices in series, equal to 20u/1u for the mirror
* but with the output resistance of a 3 um device. A cascode has no room here,
* because the tail sits at 0.18 V at ss_m40.
XM0 tail IB m0t VSSA sg13_lv_nmos w=60u l=1u ng=5 ad=12p as=12p pd=70u ps=70u
XM0b m0t IB m0u VSSA sg13_lv_nmos w=60u l=1u ng=5 ad=12p as=12p pd=70u ps=70u
XM0c m0u IB m0s VSSA sg13_lv_nmos w=60u l=1u ng=5 ad=12p as=12p pd=70u ps=70u
XS0 m0s pdb VSSA VSSA sg13_lv_nmos w=10u l=0.13u ad=2p as=2p pd=14u ps=14u

* first-stage loads
* Each side is a CMFB-driven source (about 7 uA) beside a PMOS whose gate sits
* on the mean of xn and xp (about 18 uA). The second one is a diode for the
* common mode only, so the first stage has a low CM gain and the positive CM path
* from the outputs through C2 and the tail stays near -8 dB. It matches M5/M6 in
* L, so it sets their current as a mirror and the CMFB trims the rest.
XM3a xn cmc VDDA VDDA sg13_lv_pmos w=2.5u l=0.5u ng=2 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XM4a xp cmc VDDA VDDA sg13_lv_pmos w=2.5u l=0.5u ng=2 ad=0.5p as=0.5p pd=4.5u ps=4.5u
XM3b xn cmx VDDA VDDA sg13_lv_pmos w=4.5u l=0.2u ng=2 ad=0.9p as=0.9p pd=6.5u ps=6.5u
XM4b xp cmx VDDA VDDA sg13_lv_pmos w=4.5u l=0.2u ng=2 ad=0.9p as=0.9p pd=6.5u ps=6.5u

* first-stage CM sense, 200 kOhm a side, well above the stage's own output resistance
XRxp xn cmx VSSA rppd w=0.5u l=386u
XRxn xp cmx VSSA rppd w=0.5u l=386u

* output stage
* 120 uA a side, short PMOS for a second pole well above the loop crossover
XM5 OUTP xn VDDA VDDA sg13_lv_pmos w=24u l=0.2u ng=6 ad=4.8p as=4.8p pd=30u ps=30u
XM6 OUTN xp VDDA VDDA sg13_lv_pmos w=24u l=0.2u ng=6 ad=4.8p as=4.8p pd=30u ps=30u
XM7 OUTP IB m7s VSSA sg13_lv_nmos w=48u l=1u ng=12 ad=9.6p as=9.6p pd=58u ps=58u
XS7 m7s pdb VSSA VSSA sg13_lv_nmos w=24u l=0.13u ad=4.8p as=4.8p pd=30u ps=30u
XM8 OUTN IB m8s VSSA sg13_lv_nmos w=48u l=1u ng=12 ad=9.6p as=9.6p pd=58u ps=58u
XS8 m8s pdb VSSA VSSA sg13_lv_nmos w=24u l=0.13u ad=4.8p as=4.8p pd=30u ps=30u

* Miller compensation, 0.54 pF with about 1 kOhm nulling resistors
XRcp xn ccp VSSA rppd w=1u l=3.6u
XCcp ccp OUTP cap_cmim w=19u l=19u
XRcn xp ccn VSSA rppd w=1u l=3.6u
XCcn ccn OUTN cap_cmim w=19u l=19u

* CMFB sensing, 100 kOhm with 54 fF feedforward
XRsp OUTP cms VSSA rppd w=0.5u l=193u
XRsn OUTN cms VSSA rppd w=0.5u l=193u
XCsp OUTP cms cap_cmim w=6u l=6u
XCsn OUTN cms cap_cmim w=6u l=6u

* CMFB amplifier, 10 uA a side
XMc1 cmc cms cts VSSA sg13_lv_nmos w=8u l=1u ng=2 ad=1.6p as=1.6p pd=11.2u ps=11.2u
XMc2 cmr VCM cts VSSA sg13_lv_nmos w=8u l=1u ng=2 ad=1.6p as=1.6p pd=11.2u ps=11.2u
XMc3 cmc cmc VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.8p as=0.8p pd=6u ps=6u
XMc4 cmr cmr VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.8p as=0.8p pd=6u ps=6u
XMc0 cts IB mc0s VSSA sg13_lv_nmos w=8u l=1u ng=2 ad=1.6p as=1.6p pd=11.2u ps=11.2u
XSc0 mc0s pdb VSSA VSSA sg13_lv_nmos w=4u l=0.13u ad=0.8p as=0.8p pd=6u ps=6u

* power-down clamps
* Gates go to the rails and both output devices are off. The outputs are left
* to the reset switches and R2, which hold them at the input common mode, so no
* current flows from the input driver in power-down.
XPcmc cmc pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPcmr cmr pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPxn xn pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPxp xp pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire estimates
Cw_xn xn VSSA 5f
Cw_xp xp VSSA 5f
Cw_outp OUTP VSSA 10f
Cw_outn OUTN VSSA 10f
Cw_cmc cmc VSSA 5f
Cw_cmx cmx VSSA 5f
Cw_tail tail VSSA 5f
Cw_ib IB VSSA 10f
.ends ota2
