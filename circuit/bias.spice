* Groundquiet bias: constant-gm core with start-up, column bias lines, buffered vcm, vaz and vrl

* en to vdd level from en alone: the vddd-level en reaches no PMOS gate but the long input pull-up,
* which the input device overpowers; with vdd 1.32 V and vddd 1.08 V it leaks about 3 nA at ff_hot
.subckt bias_enable en vdd vss env enb
* stacked: leaks a third of one device with x high, en low
XLN x en xs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNS xs en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP x en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEP env x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN env x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP enb env vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN enb env vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_enable

* Core: beta multiplier on rsil, weak inversion, about 3 uA a branch at tt
* pb: PMOS unit gate (w=16u l=4u ng=2 carries one core unit)
* nb: NMOS unit gate (w=10u l=1u ng=2 carries one core unit), for tails and sinks where accuracy is loose
* vbr, vcn, vc2: gates of low-drain sinks built of 6u/6u tail units (one unit 1.45 uA at tt: two
* carry the vbr diode's 2.90 uA, DC operating point of this schematic at tt). The preamp's 1.7 uA
* tail and 0.86 uA loads are no such units: its tail is regulated in the column by its own loop.
.subckt bias_core en vdd vss pb nb env enb vbr vcn vc2
XE en vdd vss env enb bias_enable
* beta multiplier, K = 8
XP1 pb pb vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XP2 nb pb vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XN1 nb nb vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XN2 d2 nb rs vss sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u
* cascode holds XN2's drain at nb; without it DIBL made the current follow vdd
XN2C pb nc d2 vss sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u
* 24 kOhm; rsil's +3100 ppm/K about cancels the PTAT slope
XR rs vss vss rsil w=0.5u l=35u b=47
* cascode gate: diode on diode
XP3 nc pb vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XN3C nc nc d3 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XN3 d3 d3 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
* start-up: st high while nb is low, pulls pb down; long weak pull-up
XSU st enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD st nb vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XSE st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSK pb st vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vcn: cascode vgs on 0.14 V of rppd, holds a tail unit's drain low
XPC vcn pb vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XNCD vcn vcn rc vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRC rc vss vss rppd w=0.5u l=96u
* vbr: two tail units as a low-drain diode, unloaded
XPR vc2 pb vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XNR dr vbr vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XNRC vbr vcn dr vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* vc2: vbr plus a cascode vgs; a second cascode at vc2 gives a sink the diode's own drain levels
XNC2D vc2 vc2 vbr vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* en low: no current
XOP pb env vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XONC nc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON3 vbr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON4 vcn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON5 vc2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_core

* Reference levels: sref = vdd - 0.43 V (vcm less 0.25 V), saz = sref - 0.05 V, vrlr = 0.59 V
* drops on rppd with a 30% share of rhigh: cancels the core current's corner spread
.subckt bias_ref vdd vss pb vbr vcn sref saz vrlr
XRA1 vdd ra vss rppd w=0.5u l=76.7u
XRA2 ra vcmr vss rhigh w=0.5u l=6.25u
XRB1 vcmr rb vss rppd w=0.5u l=108.6u
XRB2 rb sref vss rhigh w=0.5u l=8.9u
* a fifth of RB: the pair's cascodes need 0.05 V more below vcm at the top of the range
XRC1 sref rc vss rppd w=0.5u l=21.72u
XRC2 rc saz vss rhigh w=0.5u l=1.78u
* two tail units, low drain
XKS ks vbr vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XKSC saz vcn ks vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* vrl level
XPL vrlr pb vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XRL1 vrlr rl vss rppd w=0.5u l=260u
XRL2 rl vss vss rhigh w=0.5u l=21.2u
.ends bias_ref

* vcm regulator: two-stage, Miller; holds fb less R_b's drop at sref, so fb = vdd - 0.18 V
* fb is the sense input, tied to out in the bias (a separate port so a bench can open the loop)
.subckt bias_cmbuf vdd vss nb vbr vcn env enb ref fb out
* level shift: a copy of the reference chain's lower half, inputs then sit 0.43 V below vdd
XRB1 fb rb vss rppd w=0.5u l=108.6u
XRB2 rb fbs vss rhigh w=0.5u l=8.9u
XKS ks vbr vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XKSC fbs vcn ks vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* first stage, 6 uA tail
XT tl nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM1 g ref tl vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XM2 d fbs tl vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMD d d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM g d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* output, 48 uA class A: sources or sinks the array's 30 uA; wide to stay saturated at 0.18 V
XMO out g vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=21.8p ad=21.8p ps=133.4u pd=133.4u
XMK out nb vss vss sg13_lv_nmos w=160u l=1u ng=32 as=54.4p ad=54.4p ps=341.8u pd=341.8u
* Miller, 5.4 pF; the zero resistor cancels the output pole of the 210 pF line
XCC out cz cap_cmim w=60u l=60u
XRZ cz g vss rppd w=0.5u l=60u
* en low: output off and at vss
XOG g env vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOO out enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_cmbuf

* vaz driver: holds a pair replica's source at sref while the replica carries the pair's current
.subckt bias_azbuf vdd vss nb vbr env enb ref fb out
* replica: four pair devices (1 um fingers, as the pair) on two tail units, at the tail's own level at auto-zero
XMR vdd fb sr vss sg13_lv_nmos w=32u l=0.5u ng=32 as=5.44p ad=6.08p ps=42.72u pd=33.52u
XKR sr vbr vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
* first stage, 24 uA tail: twice the first cut's gm, for the 3 pF Cs of the array (3.8 nF on the line)
XT tl nb vss vss sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u
XM1 g ref tl vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM2 d sr tl vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XMD d d vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMM g d vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
* 312 kOhm shunt: with the 48 uA output, the driver's transconductance holds vaz within 1 mV of
* its level while the array's ramp line recovers through 2 kOhm (208 kOhm left 1.08 mV at the first
* az's fall at ss_cold, column deck); the gate pole stays above unity gain with 3.83 nF on the line
* (1278 Cs of 3 pF), and the loop is stable with wiring alone too (cmloop deck)
XRS g d vss rppd w=0.5u l=600u
* output: 48 uA at rest, twice the first cut's, for the transconductance above; the PMOS doubled
* with it keeps the gate's rest level, so vaz stays where it was (24 uA in 32u/0.5u had moved it
* 8.5 mV, startup deck at tt); the gate swings low to source the first auto-zero's charge
XMO out g vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=21.8p ad=21.8p ps=138.8u pd=138.8u
XMK out nb vss vss sg13_lv_nmos w=160u l=1u ng=32 as=54.4p ad=54.4p ps=341.8u pd=341.8u
* Miller, 3.75 pF
XCC out cz cap_cmim w=50u l=50u
XRZ cz g vss rppd w=0.5u l=20u
XOG g env vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOO out enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_azbuf

* vrl driver: as the vaz driver, unity feedback, with a sink helper for the storage nodes' charge
.subckt bias_rlbuf vdd vss nb env enb ref fb out
XT tl nb vss vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XM1 g ref tl vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XM2 d fb tl vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMD d d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM g d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRS g d vss rppd w=0.5u l=200u
* output, 24 uA at rest: the class-A sink ends the return of the storage nodes' charge inside the
* helper's dead zone below (54 mV on 1.15 nF of Cst); the PMOS doubled with it keeps the gate level
XMO out g vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=10.9p ad=10.9p ps=69.4u pd=69.4u
XMK out nb vss vss sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u
* Miller, 2.4 pF
XCC out cz cap_cmim w=40u l=40u
XRZ cz g vss rppd w=0.5u l=60u
XOG g env vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOO out enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Sink helper. At enable the preamp outputs follow vcm up by about 1 V under the 1.15 nF of
* storage nodes that vrl holds; the class-A sink's 12 uA took 20 us to return vrl (startup deck,
* tt, array as built). A pair on one core unit (3 uA) compares fb with ref; its fb side, mirrored,
* meets a sink of 0.8 unit, so only beyond about 50 mV above ref (weak inversion, I1 = 0.8 of the
* tail: n Ut ln 4; at 0.6 unit the mirror's rest level left XHK sinking about 1 uA) does the excess reach the diode XHD, which XHK mirrors 200 times into out (up
* to 240 uA). Inside that dead zone the helper is off, and the loop is the class-A driver's alone.
XHT ht nb vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.8u pd=20.8u
XH1 hp fb ht vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XH2 vdd ref ht vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XHP1 hp hp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHP2 hn hp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* threshold: 4 of the tail's 5 fingers
XHS hn nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.64u pd=16.64u
* short for a fast mirror: its gate pole stays above the helper's loop gain crossing on 180 pF
XHD hn hn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHK out hn vss vss sg13_lv_nmos w=200u l=0.5u ng=20 as=34p ad=34p ps=220u pd=220u
.ends bias_rlbuf

* The bias: one for 640 columns
.subckt bias en vdd vss vaz vbp vcm vrl vbl
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref

* vbl: 16 latch-tail units as a plain diode; drain at its vgs, near the latch tail's 0.3 V
XPL vbl pb vdd vdd sg13_lv_pmos w=128u l=4u ng=16 as=43.5p ad=43.5p ps=266.9u pd=266.9u
XNL vbl vbl vss vss sg13_lv_nmos w=96u l=6u ng=16 as=32.6p ad=32.6p ps=202.9u pd=202.9u

* vbp: 32 load units carry 16 tail units' current, their drain held at vcm
XPP dp vbp vdd vdd sg13_lv_pmos w=256u l=4u ng=32 as=87p ad=87p ps=533.8u pd=533.8u
XPPC vbp vcp dp vdd sg13_lv_pmos w=64u l=1u ng=8 as=21.8p ad=21.8p ps=133.4u pd=133.4u
* sink: 16 tail units at vbr, both cascodes as in the vbr diode
XKP1 kp vbr vss vss sg13_lv_nmos w=96u l=6u ng=16 as=32.6p ad=32.6p ps=202.9u pd=202.9u
XKP1C kq vcn kp vss sg13_lv_nmos w=48u l=1u ng=8 as=16.3p ad=16.3p ps=101.4u pd=101.4u
XKP2C vbp vc2 kq vss sg13_lv_nmos w=48u l=1u ng=8 as=16.3p ad=16.3p ps=101.4u pd=101.4u
* cascode gate: vdd - 0.18 V less its vsg at the same density
XRA1 vdd ra vss rppd w=0.5u l=76.7u
XRA2 ra vcmc vss rhigh w=0.5u l=6.25u
XPCD vcmc vcp vcp vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XKC kc vbr vss vss sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XKCC vcp vcn kc vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* buffered levels
XCM vdd vss nb vbr vcn env enb sref vcm vcm bias_cmbuf
XAZ vdd vss nb vbr env enb saz vaz vaz bias_azbuf
XRL vdd vss nb env enb vrlr vrl vrl bias_rlbuf

* en low: lines parked off
XON2 vbl enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOP1 vbp env vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias
