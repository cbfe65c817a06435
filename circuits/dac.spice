* Ishwake current DAC, one PMOS source and one NMOS sink steered between OUTP and OUTN
.subckt dac VDDA VSSA IBP IBN D DB OUTP OUTN PD

* power-down inverter
Xpdb pdb PD VDDA VSSA sg13g2_inv_1

* PMOS reference branch
* It carries twice the output current, so the mirror adds at most half of the source's
* own noise power. Two unit resistors and a switch twice as wide keep the 2:1 ratio.
XRpr1 VDDA pref_r VSSA rppd w=1u l=18u
XRpr2 VDDA pref_r VSSA rppd w=1u l=18u
XEpr pref_r PD pref_s VDDA sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=18.8u ps=28.2u
XMpr IBP IBP pref_s VDDA sg13_lv_pmos w=80u l=2u ng=16 ad=13.6p as=15.3p pd=89u ps=99u
XCpr IBP pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS source
* 40/2 um runs near 0.15 V overdrive for 1/f and matching; the 4.7 kOhm rppd takes
* 0.12 V and halves the flicker noise. The short switch cuts the path in power-down,
* because the long device leaks about 0.5 uA at ff_125 with its gate at the rail.
XRps VDDA psrc_r VSSA rppd w=1u l=18u
XEps psrc_r PD psrc_s VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u
XMps psrc IBP psrc_s VDDA sg13_lv_pmos w=40u l=2u ng=8 ad=6.8p as=8.5p pd=45u ps=55u

* NMOS reference branch
XRnr1 nref_s nref_r VSSA rppd w=1u l=18u
XRnr2 nref_s nref_r VSSA rppd w=1u l=18u
XEnr nref_r pdb VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u
XMnr IBN IBN nref_s VSSA sg13_lv_nmos w=40u l=2u ng=8 ad=6.8p as=8.5p pd=45u ps=55u
XCnr IBN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* NMOS sink
XRns nsnk_s nsnk_r VSSA rppd w=1u l=18u
XEns nsnk_r pdb VSSA VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMns nsnk IBN nsnk_s VSSA sg13_lv_nmos w=20u l=2u ng=4 ad=3.4p as=5.1p pd=23u ps=33u

* steering switches, D high sources into OUTP and sinks from OUTN
* L = 0.5 um lowers the threshold, and the PMOS pair sits in its own n-well on psrc
* to lose the body effect, so the sources keep about 0.4 V at 1.08 V. Wider or longer
* switches only add capacitance at the virtual grounds.
XSpp OUTP DB psrc psrc sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=5.4u ps=10.8u
XSpn OUTN D psrc psrc sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=5.4u ps=10.8u
XSnn OUTN D nsnk VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSnp OUTP DB nsnk VSSA sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* wire estimates, with the switch n-well on psrc
Cw_psrc psrc VSSA 15f
Cw_nsnk nsnk VSSA 5f
Cw_outp OUTP VSSA 5f
Cw_outn OUTN VSSA 5f
.ends dac
