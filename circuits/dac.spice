* Ishwake current DAC, one PMOS source and one NMOS sink steered between OUTP and OUTN
.subckt dac VDDA VSSA IBP IBN D DB OUTP OUTN PD

* power-down inverter
Xpdb pdb PD VDDA VSSA sg13g2_inv_1

* wake-up window
* PD's fall is delayed by 0.5 to 0.8 us through an RC. Until then, TGs short
* both gate filters, so the output gates follow their diodes instead of
* settling through 20 kOhm and 1 MHz. The PMOS capacitor carries no gate
* leakage while PD is high.
* The rise bypasses the RC through Spu. Otherwise pdl would cross mid-rail
* up to 1.1 us into power-down, with Xdl1 drawing current all that time.
XRdl PD pdl VSSA rppd w=0.5u l=50u b=35
XCdl VDDA pdl VDDA VDDA sg13_lv_pmos w=40u l=4u ng=4 ad=6.8p as=10.2p pd=1.36u ps=22u
XSpu pdl pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdl1 pdl_n pdl VDDA VSSA sg13g2_inv_1
Xdl2 pdl_b pdl_n VDDA VSSA sg13g2_inv_1

* PMOS reference branch, 2:1 to the source
* Self-biased cascode: the line IBP is the cascode gate and pg sits one Rb drop
* above it. The cascode holds the main drain, so DAC1 and DAC2, with lines six
* times apart, both copy to within a percent.
XRpr1 VDDA pr_s VSSA rppd w=1u l=24u
XRpr2 VDDA pr_s VSSA rppd w=1u l=24u
XMpr pr_d pg pr_s VDDA sg13_lv_pmos w=240u l=2u ng=48 ad=40.8p as=42.5p pd=16.3u ps=27u
XSpr pr_d PD pr_e VDDA sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=0.68u ps=17.4u
XMprc pg IBP pr_e pr_e sg13_lv_pmos w=160u l=0.5u ng=32 ad=27.2p as=28.9p pd=10.9u ps=21.6u
XRpb pg IBP VSSA rppd w=1u l=1u
XCpr IBP pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS source
* The short switch between main and cascode cuts the path in power-down, where
* the long devices leak at 125 C, and the cascode hides its noise.
* The mains are 1.5 times wider than the copy needs, which lowers the gate by
* the 40 mV that the longer Rps and Rpr take, so IBP sits where the bias
* block's cascode on IP1 still has room at ss_m40. The 0.5 um cascodes give
* the mains the rest of the drop back. Rps carries 0.16 V at ss_125.
XRps VDDA ps_s VSSA rppd w=1u l=24u
XMps ps_d pgf ps_s VDDA sg13_lv_pmos w=120u l=2u ng=24 ad=20.4p as=22.1p pd=8.16u ps=18.8u
XSps ps_d PD ps_e VDDA sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMpsc psrc IBP ps_e ps_e sg13_lv_pmos w=80u l=0.5u ng=16 ad=13.6p as=15.3p pd=5.44u ps=16.1u

* source gate filter, about 0.9 MHz
* The large capacitor filters the chain's noise from 2 to 16 MHz, which the
* bit folds into the band at full density.
XRpf pg pgf VSSA rppd w=0.5u l=38u
XCpf VDDA pgf VDDA VDDA sg13_lv_pmos w=144u l=4.5u ng=16 ad=24.5p as=27.5p pd=5.44u ps=24.1u
XBpp pg pdl_n pgf VDDA sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBpn pg pdl_b pgf VSSA sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* NMOS reference branch, 2:1 to the sink
* 4u/4u fingers keep DAC2's main gate above 0.25 V at ff_125, so both the
* main and the reference cascode stay saturated at 4.3 uA.
XRnr1 nr_s VSSA VSSA rppd w=1u l=15u
XRnr2 nr_s VSSA VSSA rppd w=1u l=15u
XMnr nr_d ng nr_s VSSA sg13_lv_nmos w=16u l=4u ng=4 ad=2.72p as=4.08p pd=1.36u ps=10u
XSnr nr_d pdb nr_e VSSA sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMnrc ng IBN nr_e VSSA sg13_lv_nmos w=80u l=2u ng=16 ad=13.6p as=15.3p pd=5.44u ps=16.1u
XRnb IBN ng VSSA rppd w=1u l=0.5u
XCnr IBN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* NMOS sink
XRns ns_s VSSA VSSA rppd w=1u l=15u
XMns ns_d ngf ns_s VSSA sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XSns ns_d pdb ns_e VSSA sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMnsc nsnk IBN ns_e VSSA sg13_lv_nmos w=40u l=2u ng=8 ad=6.8p as=8.5p pd=2.72u ps=13.4u

* sink gate filter, about 1 MHz
XRnf ng ngf VSSA rppd w=0.5u l=38u
XCnf VSSA ngf VSSA VSSA sg13_lv_nmos w=144u l=4.5u ng=16 ad=24.5p as=27.5p pd=5.44u ps=24.1u
XBnn ng pdl_b ngf VSSA sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBnp ng pdl_n ngf VDDA sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* steering switches, D high sources into OUTP and sinks from OUTN
* L = 0.5 um lowers the threshold, and the PMOS pair sits in its own n-well on
* psrc to lose the body effect. Wider switches leave more headroom but couple
* more charge from D and DB into the virtual grounds.
XSpp OUTP DB psrc psrc sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XSpn OUTN D psrc psrc sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XSnn OUTN D nsnk VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XSnp OUTP DB nsnk VSSA sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u

* wire estimates, with the switch n-well on psrc
Cw_psrc psrc VSSA 15f
Cw_nsnk nsnk VSSA 5f
Cw_pgf pgf VSSA 5f
Cw_ngf ngf VSSA 5f
Cw_outp OUTP VSSA 5f
Cw_outn OUTN VSSA 5f
.ends dac
