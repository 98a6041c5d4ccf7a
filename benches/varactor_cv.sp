wq_varactor16 C-V, one tank node

* one node as the core has it, tank at vdd
vtank tank 0 dc {vdd} ac 1
vvt vtune 0 dc 0.6
xnode tank vtune 0 wq_varactor_node

* the device alone, well at 0 V, its gate set to the node's DC gate voltage
vgate bare 0 dc 0 ac 1
xbare bare 0 wq_varactor16

* signoff supplies only the cells that a deck instantiates, and this deck
* instantiates none of the listed ones, so the varactor comes in with the core
* schematic. signoff drops wq_core itself from it and keeps the subcircuits
* that it uses.
.include ../cells/wq_core.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each DC point is its own AC run at 2.44 GHz, so the sweep results are kept in
* a plot of their own and every AC plot is dropped as soon as it has been read.
* C at the tank is the coupling cap and the device in series, as the tank sees
* them, and C of the device is read on the bare copy at the same DC
* gate-to-well voltage. Both in fF.

* tuning sweep, vtune 0.2 to 1.0 V, with the DC gate-to-well voltage that results
setplot new
set sweep = $curplot
let vtune = 0.2 + 0.01*vector(81)
let c_dev = vector(81)
let c_node = vector(81)
let v_gw = vector(81)
setscale vtune
let k = 0
while k < 81
  let vnow = vtune[k]
  alter vvt dc = $&vnow
  op
  let {$sweep}.v_gw[{$sweep}.k] = v(xnode.g)
  destroy
  setplot $sweep
  let vgnow = v_gw[k]
  alter vgate dc = $&vgnow
  ac lin 1 2.44e9 2.44e9
  let {$sweep}.c_dev[{$sweep}.k] = -imag(i(vgate))/(2*pi*2.44e9)*1e15
  let {$sweep}.c_node[{$sweep}.k] = -imag(i(vtank))/(2*pi*2.44e9)*1e15
  destroy
  setplot $sweep
  let k = k + 1
end
wrdata cv_tune.txt c_dev c_node

* gate-to-well sweep, -1.3 to +1.3 V, device alone
setplot new
set bias = $curplot
let vgw = -1.3 + 0.01*vector(261)
let c_gw = vector(261)
setscale vgw
let k = 0
while k < 261
  let vnow = vgw[k]
  alter vgate dc = $&vnow
  ac lin 1 2.44e9 2.44e9
  let {$bias}.c_gw[{$bias}.k] = -imag(i(vgate))/(2*pi*2.44e9)*1e15
  destroy
  setplot $bias
  let k = k + 1
end
wrdata cv_gate.txt c_gw

* tuning figures
setplot $sweep
let vgw_lo = v_gw[0]
let vgw_hi = v_gw[80]
let c_lo = c_dev[0]
let c_hi = c_dev[80]
let cnode_lo = c_node[0]
let cnode_hi = c_node[80]

* steepest slope, between neighbouring points
let slope = abs(c_dev[1,80] - c_dev[0,79])
let steep = 0
let best = -1
let k = 0
while k < 80
  if slope[k] > best
    let best = slope[k]
    let steep = vtune[k] + 0.005
  end
  let k = k + 1
end
echo "vgw_lo_v = $&vgw_lo"
echo "vgw_hi_v = $&vgw_hi"
echo "c_lo_ff = $&c_lo"
echo "c_hi_ff = $&c_hi"
echo "cnode_lo_ff = $&cnode_lo"
echo "cnode_hi_ff = $&cnode_hi"
echo "steep_vtune = $&steep"

* The inversion plateau is taken at -1.3 V and the accumulation plateau at
* +1.3 V. Each edge is the halfway crossing nearest the minimum, linearly
* interpolated between points.
setplot $bias
let cfloor = vecmin(c_gw)
let kmin = 0
let k = 0
while k < 261
  if c_gw[k] = cfloor
    let kmin = k
  end
  let k = k + 1
end
let vfloor = vgw[kmin]
echo "floor_ff = $&cfloor"
echo "floor_v = $&vfloor"

let half = (cfloor + c_gw[0])/2
let inv_found = 0
let k = kmin
while k > 0
  if c_gw[k - 1] > half
    let inv_edge = vgw[k] - 0.01*(half - c_gw[k])/(c_gw[k - 1] - c_gw[k])
    let inv_found = 1
    break
  end
  let k = k - 1
end

let half = (cfloor + c_gw[260])/2
let acc_found = 0
let k = kmin
while k < 260
  if c_gw[k + 1] > half
    let acc_edge = vgw[k] + 0.01*(half - c_gw[k])/(c_gw[k + 1] - c_gw[k])
    let acc_found = 1
    break
  end
  let k = k + 1
end

* An edge with no halfway crossing inside the sweep is left unprinted, so
* that its figure is missing rather than made up.
if inv_found
  echo "inv_edge_v = $&inv_edge"
else
  echo "no inversion edge between -1.3 and +1.3 V"
end
if acc_found
  echo "acc_edge_v = $&acc_edge"
else
  echo "no accumulation edge between -1.3 and +1.3 V"
end
.endc
.end
