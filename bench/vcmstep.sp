Groundquiet vcm line: the array's mismatch current stepped on the regulated line, az and azo open
.option num_threads=1
* 1 Tohm from every node to ground, as in the other transient decks
.option rshunt=1e12
* Apart from bench/cmloop.sp since the whole of both stopped this transient at its first step
* ("timestep too small" at 12 fs, every corner); it prints how far vcm moves, and judges no row.

Vb vb 0 {vdd}
Vc vc 0 {vdd}
Vens ens 0 {vddd}
Ren ens en 100
.include bench/array_load.inc
Vrg rg 0 0.6
Vpg pg 0 0.9
Vvh vh 0 {vddd}
.nodeset v(x1.pb)={vdd-0.45} v(x1.nb)=0.25

* closed loop: the whole bias with the same line, and the array's mismatch current stepped
* (az and azo open, as in a conversion)
X1 en vb 0 vaz vbp vcm vrl vbl bias
Xa1 0 0 vaz vbp vcm vrl vbl rg pg vc 0 array_load
* +30 uA drawn from the line, then 30 uA pushed into it
Imm vcm 0 pwl(0 0 10u 0 10.1u 30u 20u 30u 20.1u -30u)

.control
tran 5n 30u 0 50n
meas tran v0 avg v(vcm) from=8u to=10u
meas tran vsink avg v(vcm) from=18u to=20u
meas tran vsrc avg v(vcm) from=28u to=30u
meas tran vmin min v(vcm) from=10u to=20u
meas tran vmax max v(vcm) from=20u to=30u
let hr = v(vb) - v(vcm)
meas tran hr0 avg hr from=8u to=10u
let dsink = (vsink - v0) * 1e3
let dsrc = (vsrc - v0) * 1e3
let dstep1 = (vmin - v0) * 1e3
let dstep2 = (vmax - vsink) * 1e3
echo "line: vdd - vcm $&hr0 V; 30 uA out of the line moves it $&dsink mV, 30 uA in $&dsrc mV"
echo "line: peak on the steps $&dstep1 mV and $&dstep2 mV"
.endc
.end
