* Bench reference: a fixed voltage over an rppd resistor, mirrored by PMOS into IBIAS
.subckt reference VSUP IOUT

* fixed voltage over rppd, held by a follower inside an ideal loop
Vfix fix 0 0.5
Eloop gate 0 fix top 1000
Xfollow diode gate top 0 sg13_lv_nmos w=20u l=1u ng=4 ad=6p as=6p pd=26u ps=26u
Xres top 0 0 rppd w=1u l=190u

* PMOS mirror into IBIAS
Xdiode diode diode VSUP VSUP sg13_lv_pmos w=40u l=2u ng=10 ad=12p as=12p pd=47u ps=47u
Xout IOUT diode VSUP VSUP sg13_lv_pmos w=40u l=2u ng=10 ad=12p as=12p pd=47u ps=47u
Cdiode diode VSUP 1p
.ends reference
