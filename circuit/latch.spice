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
* Stage 1 carries no capacitor of its own, since its falling node's slew sets how soon stage 2 is
* set on slow devices when hot; the reset kT/C on its devices, wiring and coupling capacitors is the
* latch's noise.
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

* reset; PMOS because xn and xp rest only one |Vgs| below vdd
* 2 um wide: at ss, -20 C they rest near 0.6 V, where a 0.5 um device left the last decision standing
XM5 xn rstb xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 2 set devices, their gates coupled from stage 1 and reset to vset while clk is high
* Stage 1 rests one |Vgs| below vdd and stage 2 sits on vddd, so a set gate wired to a stage-1 node
* would need a fall of 0.2 to 0.5 V, more with vdd above vddd. Reset to the replica level, each set
* device starts every evaluation at the replica's 0.2 uA whatever the two supplies, and beats its
* 1.5 uA foot once its stage-1 node has fallen some 150 mV. 25 fF against the gate node's wiring and
* device passes about 60 % of the fall.
XCC8 g8 xn cap_cmim w=4.2u l=4.2u
XCC9 g9 xp cap_cmim w=4.2u l=4.2u
* wide and short: weak inversion at the foot current, so the current grows tenfold in some 100 mV
XM8 q g8 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 qb g9 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set-gate reset: replica of a set device at 0.2 uA, a seventh of a foot
* The switches are on ck1, which falls first when clk rises and rises first when it falls, so the
* gates are let go before rstb releases stage 1. They are weak on purpose: when stage 1 resets,
* its nodes move back faster than the switches pull, so each gate returns by its own charge. A
* strong switch clamped the rising node's gate first, stage 1's return then pushed it 0.1 V below
* vset, and its set device could undo a late flip of stage 2 while clk was high.
XMR vset vset vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRS vset vbl vss vss sg13_lv_nmos w=0.8u l=6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS8 g8 ck1 vset vddd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS9 g9 ck1 vset vddd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 2 keepers, on only in reset (ck1 low while clk is high)
* A decision still flipping stage 2 at the rising edge is completed by them rather than left at mid
* rail; off while clk is low, they do not fight a set device against its foot.
XMKC kp ck1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKQ q qb kp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKQB qb q kp vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 2 hold pair
XM10 q qb footq vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11 qb q footqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold limits, 1.5 uA each from vbl, one bias unit
* One foot a side: a shared foot starves the falling node while the other side still fights. The
* foot alone pulls the falling node down past its 13 fF of wiring, too slowly at 0.75 uA to finish a
* falling decision within the low phase.
XMFQ footq vbl vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMFQB footqb vbl vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* output buffer
XO1N qo q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO1P qo q vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2N dec qo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2P dec qo vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends latch
