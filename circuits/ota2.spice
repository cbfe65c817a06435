* Ishwake second OTA
.subckt ota2 VDDA VSSA INP INN OUTP OUTN VCM IB PD

* power-down inverter
Xpdb pdb PD VDDA VSSA sg13g2_inv_1

* bias termination
* Every NMOS source below is the same stack of three L = 1 um devices with
* 10 um fingers, so the ratios hold at every corner. A single device against a
* stack ran 26 % high, because the threshold depends on L.
XMb0 IB IB b0t VSSA sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMb0b b0t IB b0u VSSA sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMb0c b0u IB b0s VSSA sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u
XSb0 b0s pdb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
* 30 uA a side in 40u/1u sits near weak inversion, so the tail keeps its headroom at ss_m40
XM1 xn INP tail VSSA sg13_lv_nmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.7u ps=53.4u
XM2 xp INN tail VSSA sg13_lv_nmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.7u ps=53.4u

* tail, 6 IB
* The stack gives the output resistance of a 3 um device, which keeps the
* positive CM path through C2 at least 6 dB below unity with the CMFB held.
* A cascode has no room here, because the tail sits at 0.17 V at ss_m40.
XM0 tail IB m0t VSSA sg13_lv_nmos w=60u l=1u ng=6 ad=10.2p as=13.6p pd=62u ps=82.7u
XM0b m0t IB m0u VSSA sg13_lv_nmos w=60u l=1u ng=6 ad=10.2p as=13.6p pd=62u ps=82.7u
XM0c m0u IB m0s VSSA sg13_lv_nmos w=60u l=1u ng=6 ad=10.2p as=13.6p pd=62u ps=82.7u
XS0 m0s pdb VSSA VSSA sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* first-stage loads
* Each side is a CMFB-driven source beside a PMOS whose gate sits on the mean of
* xn and xp, a diode for the common mode only. They carry about half the side
* current each. The CM diode sets M5/M6 as a 1:8.5 mirror in 1.5 um fingers.
* M3a/M4a mirror the CMFB load Mc3 at 1.55:1, so at balance the CMFB supplies
* what the tail leaves after that mirror. The width is trimmed so that the
* output common mode stays within 8 mV of VCM at every corner.
XM3a xn cmc VDDA VDDA sg13_lv_pmos w=6.2u l=0.5u ng=2 ad=1.05p as=2.11p pd=6.88u ps=13.8u
XM4a xp cmc VDDA VDDA sg13_lv_pmos w=6.2u l=0.5u ng=2 ad=1.05p as=2.11p pd=6.88u ps=13.8u
XM3b xn cmx VDDA VDDA sg13_lv_pmos w=3u l=0.2u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XM4b xp cmx VDDA VDDA sg13_lv_pmos w=3u l=0.2u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u

* first-stage CM sense, 200 kOhm a side, well above the stage's own output resistance
XRxp xn cmx VSSA rppd w=0.5u l=386u
XRxn xp cmx VSSA rppd w=0.5u l=386u

* output stage, 12 IB a side
* short PMOS for a second pole well above the loop crossover
XM5 OUTP xn VDDA VDDA sg13_lv_pmos w=25.5u l=0.2u ng=17 ad=4.59p as=4.59p pd=33.1u ps=33.1u
XM6 OUTN xp VDDA VDDA sg13_lv_pmos w=25.5u l=0.2u ng=17 ad=4.59p as=4.59p pd=33.1u ps=33.1u
XM7 OUTP IB m7t VSSA sg13_lv_nmos w=120u l=1u ng=12 ad=20.4p as=23.8p pd=124u ps=145u
XM7b m7t IB m7u VSSA sg13_lv_nmos w=120u l=1u ng=12 ad=20.4p as=23.8p pd=124u ps=145u
XM7c m7u IB m7s VSSA sg13_lv_nmos w=120u l=1u ng=12 ad=20.4p as=23.8p pd=124u ps=145u
XS7 m7s pdb VSSA VSSA sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.7u ps=48.7u
XM8 OUTN IB m8t VSSA sg13_lv_nmos w=120u l=1u ng=12 ad=20.4p as=23.8p pd=124u ps=145u
XM8b m8t IB m8u VSSA sg13_lv_nmos w=120u l=1u ng=12 ad=20.4p as=23.8p pd=124u ps=145u
XM8c m8u IB m8s VSSA sg13_lv_nmos w=120u l=1u ng=12 ad=20.4p as=23.8p pd=124u ps=145u
XS8 m8s pdb VSSA VSSA sg13_lv_nmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.7u ps=48.7u

* Miller compensation, 0.3 pF
* The 2.6 kOhm nulling resistors are well above 1/gm of M5, so the zero sits on
* the second pole. That buys about 10 deg of margin and lets Cc shrink.
XRcp xn ccp VSSA rppd w=1u l=10u
XCcp ccp OUTP cap_cmim w=14u l=14u
XRcn xp ccn VSSA rppd w=1u l=10u
XCcn ccn OUTN cap_cmim w=14u l=14u

* CMFB sensing, 100 kOhm with 96 fF feedforward
XRsp OUTP cms VSSA rppd w=0.5u l=193u
XRsn OUTN cms VSSA rppd w=0.5u l=193u
XCsp OUTP cms cap_cmim w=8u l=8u
XCsn OUTN cms cap_cmim w=8u l=8u

* CMFB amplifier, 2 IB
* A wide pair runs in weak inversion for gain and leaves the tail stack 0.2 V at ss_m40.
XMc1 cmc cms cts VSSA sg13_lv_nmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=24.7u ps=49.4u
XMc2 cmr VCM cts VSSA sg13_lv_nmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=24.7u ps=49.4u
XMc3 cmc cmc VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMc4 cmr cmr VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMc0 cts IB mc0t VSSA sg13_lv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMc0b mc0t IB mc0u VSSA sg13_lv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMc0c mc0u IB mc0s VSSA sg13_lv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XSc0 mc0s pdb VSSA VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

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
Cw_ib IB VSSA 20f
.ends ota2
