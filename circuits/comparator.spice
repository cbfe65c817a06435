* Ishwake StrongARM comparator with SR latch
.subckt comparator VDDD VSSD CLK INP INN Q QB

* clocked tail
XMtail tail CLK VSSD VSSD sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* input pair
* L = 0.5 um drops the threshold to about 0.3 V at ss_m40, where a short device
* sits at 0.47 V against a 0.54 V input common mode. 2 um width keeps the kickback
* near 3 mV and still resolves 1 mV in 1.4 ns at ss_m40.
XMinp xp INP tail VSSD sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMinn xn INN tail VSSD sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* regenerative pair
XMnp outn outp xp VSSD sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnn outp outn xn VSSD sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpp outn outp VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpn outp outn VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* precharge
XMrop outp CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMron outn CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrxp xp CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrxn xn CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch output inverters
* The SR latch must not load the StrongARM outputs directly. Its gate capacitance
* depends on the held state and gave more than 1 mV of hysteresis.
XMbpp set outn VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbpn set outn VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMbnp reset outp VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbnn reset outp VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* NOR SR latch, holds while both outputs are precharged
XMs1p s1 reset VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs2p qi qbi s1 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs1n qi reset VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs2n qi qbi VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr1p r1 set VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMr2p qbi qi r1 VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMr1n qbi set VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMr2n qbi qi VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* outputs
* QB inverts Q rather than buffering qi. An unresolved decision leaves qi and qbi
* both low, and the two retiming flops must still take complementary inputs. qi
* carries no inverter, so it rises first when precharge releases the latch and Q
* stays where the flops sampled it.
XMqp Q qbi VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqn Q qbi VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMqbp QB Q VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqbn QB Q VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire estimates
* Every internal node carries one. With only junction capacitance the
* regeneration stopped whole-modulator runs with a time step too small.
Cw_outp outp VSSD 5f
Cw_outn outn VSSD 5f
Cw_xp xp VSSD 3f
Cw_xn xn VSSD 3f
Cw_q Q VSSD 2f
Cw_qb QB VSSD 2f
Cw_tail tail VSSD 5f
Cw_set set VSSD 5f
Cw_reset reset VSSD 5f
Cw_qi qi VSSD 5f
Cw_qbi qbi VSSD 5f
Cw_s1 s1 VSSD 2f
Cw_r1 r1 VSSD 2f
.ends comparator
