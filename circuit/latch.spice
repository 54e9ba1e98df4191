* Groundquiet two-stage constant-current latch; dec = 1 when lp > ln
.subckt latch lp ln clk dec vbl vrl vdd vddd vss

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

* tail catch, gate at vrl, the inputs' reset level; a quarter of a pair device, so it takes about a
* ninth of the tail current at balance. Once stage 1 has decided, the input device on the higher
* storage node has no drain current; without the catch the tail falls until the device on the lower
* node carries the 3 uA, and the higher one, its channel inverted at Vgs near 0.65 V, tunnels out of
* its storage node: -41 pA at ff_hot with the storage nodes 0.37 V apart, against -1.9 pA in reset
* (DC operating points of the schematic latch at the hold nodes' levels of a whole-length line).
* With the catch the tail stays near vrl - Vgs. Hold line at ff_hot, schematic: storage-node shift
* 192 to 125 uV referred to the pixel.
XMC vdd vrl tail vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled loads, 1 um2 each
XM6 xn xp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 xp xn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage-1 node capacitance, 20 fF each: its reset kT/C, frozen when the clock falls, is the latch's noise
XCXN xn vss cap_cmim w=3.7u l=3.7u
XCXP xp vss cap_cmim w=3.7u l=3.7u

* reset; PMOS because xn and xp rest only one |Vgs| below vdd
* 2 um wide: at ss, -20 C they rest near 0.6 V, where a 0.5 um device left the last decision standing
XM5 xn rstb xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 2 set devices, each above a clocked PMOS into its latch node
* A falling stage-1 node turns one on hard enough to beat its foot. In reset stage 1 rests one
* |Vgs| below vdd, so with vddd 0.24 V above vdd the set devices saw |Vgs| near 0.75 V there and
* overpowered both feet: dec flipped in every clock-high phase (design review R27). XM12 and XM13,
* on ck2, which is high while clk is high, cut both set branches for the whole reset; ck2 rises
* before rstb falls and falls before rstb rises, so the cut spans stage 1's reset. The clocked
* device sits at the latch node, so that the stage-1 node's step at reset couples into sq only.
XM8 sq xn vddd vddd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 sqb xp vddd vddd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 q ck2 sq vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13 qb ck2 sqb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 2 keepers, on only in reset (ck1 low while clk is high)
* With the set branches cut, nothing else holds the high node up in reset: a decision still
* flipping stage 2 at the rising edge was left with q near 0.5 V and dec moved (vdd 1.32 V,
* vddd 1.08 V, ff_hot, latch bench). In reset stage 2 is thus a whole latch and regenerates; off
* while clk is low, the keepers do not fight a set device against its foot.
XMKC kp ck1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKQ q qb kp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKQB qb q kp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
