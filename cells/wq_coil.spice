* Lumped centre-tapped coil
* 2.5 nH differential, Q = 10 at 2.44 GHz as series loss in each half
.subckt wq_coil p n ct
* halves at k = 0.5, so 2 * 0.833n * 1.5 = 2.5 nH across p-n
l1 p a 0.8333n
l2 b n 0.8333n
k12 l1 l2 0.5
* 2*pi*2.44G * 2.5n / 10 = 3.83 ohm differential
r1 a ct 1.916
r2 ct b 1.916
* winding capacitance to substrate, an estimate for a 2.5 nH spiral
c1 p 0 25f
c2 n 0 25f
.ends wq_coil
