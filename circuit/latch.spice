* Groundquiet two-stage constant-current latch; dec = 1 when lp > ln
.subckt latch lp ln clk dec vbl vdd vddd vss

* clock buffers; the last one, on vdd, drives the reset gate (rstb low while clk is high)
XB1N ck1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB1P ck1 clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2N ck2 ck1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2P ck2 ck1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB3N rstb ck2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB3P rstb ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 1 tail, 3 uA in every phase: two units of the bias diode's geometry
* 1.5 uA left stage 1 too slow to pull a node below vddd - |Vtp| within half a clock with vdd at
* 1.32 V and vddd at 1.08 V (ff, 100 C): stage 2 never flipped
XMT tail vbl vss vss sg13_lv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* input pair, weak inversion
* 2u/0.3u: 5 mV sigma, 0.45 mV at the preamp input. Once the latch has decided, the device on the
* low stage-1 node has its drain at the tail: it carries no current, but its channel is inverted
* and tunnels into its storage node for a whole line. That goes about as I * L^2: 19 pA on average
* at ff_hot as 1u/1u at 3 uA, 4 pA as 2u/0.3u.
XM1 xn lp tail vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 xp ln tail vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled loads, 1 um2 each
XM6 xn xp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 xp xn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage-1 node capacitance, 20 fF each: its reset kT/C, frozen when the clock falls, is the latch's noise
XCXN xn vss cap_cmim w=3.7u l=3.7u
XCXP xp vss cap_cmim w=3.7u l=3.7u

* reset; PMOS because xn and xp rest only one |Vgs| below vdd
* 2 um wide: at ss, -20 C they rest near 0.6 V, where a 0.5 um device left the last decision standing
XM5 xn rstb xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 2 set devices
* In reset they mirror the loads at 1/16 of the load W/L (about 0.2 uA into the low latch node);
* a falling stage-1 node turns one on hard enough to beat its foot.
XM8 q xn vddd vddd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 qb xp vddd vddd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 2 hold pair
XM10 q qb footq vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11 qb q footqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold limits, 0.75 uA each from vbl
* One foot a side: a shared foot starves the falling node while the other side still fights.
XMFQ footq vbl vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFQB footqb vbl vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output buffer
XO1N qo q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO1P qo q vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2N dec qo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2P dec qo vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends latch
