# Wader-Quad

Wader-Quad is a power-gated quadrature LC oscillator hard macro in IHP SG13G2 for a 2.4 GHz direct-conversion receiver. It delivers four LO phases (I leading Q by 90 degrees) across 2.400 to 2.484 GHz into the passive mixer's LO gates, and raises `ready` within 100 ns of `enable`. It runs on a 1.08 to 1.32 V supply from -40 to 125 C and uses sg13_lv MOS only.

Two NMOS cross-coupled LC oscillators, each on a centre-tapped 2.5 nH coil tied to vdda, are locked in quadrature by coupling pairs at half the core current. Each coupling pair has split tails with a capacitor between its sources, so its current leads the other tank's voltage. That phase lead makes the I-leads-Q state the only stable one, so the sequence is set by the circuit and not by how the oscillator happens to start.

```
 vdda ─┬── coil_i (lumped, CT) ──┐              ┌── coil_q (lumped, CT) ──┬─ vdda
       │        ip  in           │              │          qp  qn         │
       │   ┌─────────┴───┴───────┴──────────────┴──────────┴───┴───────┐ │
       │   │ wq_core: cross pair I + coupling pair I (gates on qp/qn)   │ │
       │   │          cross pair Q + coupling pair Q (gates on in/ip)   │ │
       │   │          varactors (wells on vss), tails on footers        │ │
       │   └────────────────────────────────────────────────────────────┘ │
       │   wq_bank (I), wq_bank (Q)       <── code[2:0]                    │
       │   wq_buffer (I) ──> lo_ip lo_in    wq_buffer (Q) ──> lo_qp lo_qn  │
       │   wq_monitor (senses I, dummy on Q) ──> amp_ok                    │
       │   wq_bias <── ibias                                              │
       │   wq_seq (SystemVerilog, vddd) <── enable, refclk, amp_ok         │
       │                                ──> bias_en, buf_en, ready, fault  │
```

| Block | File | Function |
|---|---|---|
| wq_core | cells/wq_core.spice | both cores, coupling pairs with their source capacitors, tails on footer switches, 16 varactors a node |
| wq_bank | cells/wq_bank.spice | fixed MIM and a 3-bit binary switched MIM bank, one a tank |
| wq_bias | cells/wq_bias.spice | reference diode, power-down shunt of ibias, start-up boost, buffer and monitor lines |
| wq_buffer | cells/wq_buffer.spice | source followers AC-coupled into the mixer gates |
| wq_monitor | cells/wq_monitor.spice | peak detector and comparator with hysteresis, Q dummy load |
| wq_coil | cells/wq_coil.spice | lumped coil model (2.5 nH, Q = 10 at 2.44 GHz), outside the drawn core |
| wader_quad | cells/wader_quad.spice | top level: blocks, coils and interface standard cells |
| wq_seq | rtl/wq_seq.sv | sequencer: bias at enable, buffers on the first amp_ok edge, ready one edge later, fault on time-out |

## Results

Figures below are from the schematic (kit models, estimated wire loads of 20 fF a tank node, of which 12 fF stay once the core is drawn, no layout yet), made by `signoff run signoff/wader_quad.toml`. No figure comes from the model or an extracted layout yet. The specification's limits are in signoff/wader_quad.limits.toml.

The run is the clean-clone CI run of the commit that made the varactor node one subcircuit (`bash .ci/run`, configuration signoff/wader_quad.toml, 8 cores). The commits after it changed only documents. The run before it, of the commit that moved the varactor into accumulation, gave the same figures except for qmc, whose mismatch draws changed with the netlist's hierarchy (0.77, 0.58 and 1.00 deg there). Its verdict is SIGNOFF OPEN: every row that has a bench is met at every corner, and the rows still without a bench are on the pending list.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Coverage, best single code's margin | at least 0 MHz | 40.4 (code 3) | 29.7 (code 1) | 26.0 (code 6) | tune |
| Tuning range, all codes and vtune | | 2.240 to 2.644 GHz | 2.164 to 2.556 GHz | 2.321 to 2.728 GHz | tune |
| LO amplitude at the mixer gate, least | at least 300 mV | 543 mV | 453 mV | 589 mV | tune |
| Start-up to 10% from either kick, designed sequence | at most 100 ns | 16.2 ns | 18.0 ns | 18.1 ns | tune |
| Quadrature error, worst of 30 mismatch samples | at most 4 deg (stretch 2) | 0.67 deg | 0.55 deg | 0.89 deg | qmc |
| Enable to ready, slowest refclk phase | at most 100 ns | 79.7 ns | 87.4 ns | 71.0 ns | wake |
| Amplitude departure from ready on | at most 10% | 0.20% | 0.23% | 0.17% | wake |
| Quadrature error from ready on | at most 4 deg | 0.041 deg | 0.013 deg | 0.038 deg | wake |
| Final quadrature error, whole circuit | at most 4 deg | 0.0018 deg | 0.0025 deg | 0.0003 deg | wake |
| Active power, vdda and vddd | at most 25 mW (typical) | 19.3 mW | 15.2 mW | 23.1 mW | wake |
| Power-down vdda current | at most 3 uA (fast) | | | 1.14 uA (1.14 uA with vddd at 1.08 V) | pdown |
| Model against transistors, 1% imbalance | at most 1.5 deg | not built | | | model (pending) |
| Sequencer bench, reset test, flow | 0 failures, no negative slack | not built | | | seqtb, flow (pending) |
| Phase noise at 1 MHz, Leeson estimate | at most -112 dBc/Hz (stretch) | not built | | | pnoise (pending) |

The run carries one note that is not a failure. In qmc sample 17 at the slow corner, ngspice found the operating point only through its transient fallback, after gmin and source stepping failed. That sample's figures (0.39 deg, 468 mV) are in line with the other 29, and the qmc figure does not depend on the monitor's latch, which is what such a start could leave unsettled.

The wake bench also prints the times behind the ready figure. At the slow corner the bias line settles in 11.6 ns, amp_ok comes 37.7 ns after enable, and the refclk edge 0.5 ns before it is missed, as the row wake_missed_edge checks at every corner. From a reverse-sequence kick with an edge 0.5 ns after amp_ok, ready comes at 63.4 ns and the LO has settled by then.

The specification's tuning, amplitude and start-up rows are for the extracted core. The core is not drawn yet, so these are schematic figures and the layout stands on the pending list. Other runs are recorded in doc/: the varactor C-V at three corners (`make cv`) and the re-enable run on transistors (`make reenable`, both cases pass at typical).

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list (signoff/pending).
- ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`), Magic with the kit's tech files, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, tclsh 8.6 with tcltest, Python 3, and a Python named by `$PYTHON_EXE` that has the klayout module.

## Use

Two commands do all the set-up and work:

```
make typical    # builds the sequencer model and runs the whole circuit at typical, printing its figures
make test       # the unit tests, then signoff run on signoff/wq_core.toml and signoff/wader_quad.toml
```

`make layout` draws the core (layout/wq_core.tcl in Magic), extracts it and writes the netlist that every bench simulates; `make test` builds it first.

`make cv` records the varactor's C-V at three corners (doc/varactor_cv.rst; its plot needs Python 3 with matplotlib, named by `PYTHON=`), and `make seq-smoke` runs the sequencer alone in d_cosim. The long runs outside CI are make targets too: `make qmc-setting` (doc/qmc.rst), `make wake-phase`, `make wake-lowest` and `make crossings` (doc/corners.rst), `make reenable` (doc/reenable.rst) and `make layout-png` (doc/layout.rst).

## Bench times

Wall time of each bench in that CI run, from its run folders (runs of one bench go in parallel across corners and samples):

| Bench | Runs | Longest run | CPU time, all runs |
|---|---|---|---|
| tune | 3 | 643 s | 31 min |
| wake | 3 | 549 s | 26 min |
| qmc | 90 | 50 s | 54 min |
| monitor | 3 | 54 s | 2.5 min |
| core | 3 | 30 s | 1.3 min |
| bias | 3 | 10 s | 0.5 min |
| buffer | 3 | 4 s | 0.2 min |
| pdown | 2 | 4 s | 0.1 min |

The spec check took 20 minutes and the planted fault (coupling_not_inverted, one wake run at typical) 10 minutes, so the whole `.ci/run` took 30 minutes, at the edge of the 30-minute aim. The run before it, on the same benches with an equivalent netlist, took 27 minutes (spec check 17 minutes). The run after it, of a commit that changed only the C-V deck outside CI, gave the same figures and took 34 minutes (spec check 21, fault 12), over the aim. Cutting the CPU queued ahead of wake is on the pending list (DR-18).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, their shared harness and the Tcl post scripts |
| meas/ | the Tcl measurement package (`wqmeas`) |
| tests/ | tcltest cases, their generated inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the Magic script that draws the core, the GDS and netlist fix-ups after it, the rule-margin script and the layout plot |
| signoff/ | the macro's configuration, the drawn core's own configuration (wq_core.toml), the copied locked limits and the pending list |
| doc/ | design review table, failure notes, notes on the varactor C-V, the drawn core, the qmc setting, corners and re-enable |

A deck that writes a record for a post script also writes the stop time it planned for it, as one number in NAME.stop beside NAME.txt. The post scripts end their windows at that time, and `wqmeas` refuses a record that ends before it or runs past it, so a transient that stops short fails its post rather than being measured on what it reached.
