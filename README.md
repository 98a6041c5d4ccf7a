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
       │   │          trim units on the coupling sources                │ │
       │   └────────────────────────────────────────────────────────────┘ │
       │   wq_bank (I), wq_bank (Q)       <── code[2:0]                    │
       │   trim decoder (kit cells)       <── trim[6:0]                    │
       │   wq_buffer (I) ──> lo_ip lo_in    wq_buffer (Q) ──> lo_qp lo_qn  │
       │   wq_monitor (senses I, dummy on Q) ──> amp_ok                    │
       │   wq_bias <── ibias                                              │
       │   wq_seq (SystemVerilog, vddd) <── enable, refclk, amp_ok         │
       │                                ──> bias_en, buf_en, ready, fault  │
```

| Block | File | Function |
|---|---|---|
| wq_core | cells/wq_core.spice | both cores, coupling pairs with their source capacitors, tails on footer switches, binary phase-trim units on the four coupling sources, 16 varactors a node |
| wq_bank | cells/wq_bank.spice | fixed MIM and a 3-bit binary switched MIM bank, one a tank |
| wq_bias | cells/wq_bias.spice | reference diode, power-down shunt of ibias, start-up boost, buffer and monitor lines |
| wq_buffer | cells/wq_buffer.spice | source followers AC-coupled into the mixer gates |
| wq_monitor | cells/wq_monitor.spice | peak detector and comparator with hysteresis, Q dummy load |
| wq_coil | cells/wq_coil.spice | lumped coil model (2.5 nH, Q = 10 at 2.44 GHz), outside the drawn core |
| wader_quad | cells/wader_quad.spice | top level: blocks, coils, the trim decoder and interface standard cells |
| wq_seq | rtl/wq_seq.sv | sequencer: bias at enable, buffers on amp_ok, ready one edge later, fault one edge after a time-out that freezes the capture |
| wq_osc | model/wq_osc.va | Verilog-A envelope model of the two coupled oscillators (doc/model.rst) |

## Results

The core is drawn (layout/wq_core.tcl, doc/layout.rst) and every bench simulates its extracted netlist, with parallel fingers merged and all of Magic's capacitance. The coils, banks, buffers, monitor, bias and interface cells stay schematic, and the tank wiring outside the core keeps an estimated 12 fF a node in the top level. So the "extracted core" figures below come from the extracted core inside an otherwise schematic macro, and the block rows come from the schematic. The model row compares the Verilog-A model (doc/model.rst) with the extracted core, and the sequencer rows come from the RTL and its routed layout. The specification's limits are in signoff/wader_quad.limits.toml, and the datasheet is doc/datasheet.rst.

All figures are from the clean-clone CI run of the commit that added the flow's failure notes (`bash .ci/run`, 8 cores, 18 minutes); the later runs named under Bench times gave the same figures, which runs `signoff run signoff/wq_core.toml` and then `signoff run signoff/wader_quad.toml`. Both end in SIGNOFF PASS. The stretch row on quadrature error (2 deg) is missed at the fast corner and printed as a note, and it stays on the pending list.

| Row | Limit | typical | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| Coverage, best single code's margin | at least 0 MHz | 26.7 (code 2) | 30.6 (code 0) | 29.1 (code 5) | extracted core | tune |
| Tuning range, all codes and vtune | | 2.228 to 2.611 GHz | 2.154 to 2.527 GHz | 2.306 to 2.689 GHz | extracted core | tune |
| LO amplitude at the mixer gate, least | at least 300 mV | 564 mV | 472 mV | 602 mV | extracted core | tune |
| Start-up to 10% from either kick, designed sequence | at most 100 ns | 17.1 ns | 18.6 ns | 19.1 ns | extracted core | tune |
| Quadrature error, worst of 30 mismatch samples (code 0, vtune 0.2 V) | at most 4 deg | 1.47 deg | 1.17 deg | 3.09 deg | extracted core | qmc |
| Quadrature error, stretch | at most 2 deg | 1.47 deg | 1.17 deg | 3.09 deg, not met | extracted core | qmc |
| Enable to ready, slowest refclk phase | at most 100 ns | 78.7 ns | 86.4 ns | 70.7 ns | extracted core | wake |
| Amplitude departure from ready on | at most 10% | 0.19% | 0.23% | 0.16% | extracted core | wake |
| Quadrature error from ready on | at most 4 deg | 0.42 deg | 0.30 deg | 0.25 deg | extracted core | wake |
| Final quadrature error, whole circuit | at most 4 deg | 0.43 deg | 0.29 deg | 0.25 deg | extracted core | wake |
| Active power, vdda and vddd | at most 25 mW (typical) | 19.4 mW | 15.4 mW | 23.3 mW | extracted core | wake |
| Power-down vdda current | at most 3 uA (fast) | | | 1.31 uA (1.31 uA with vddd at 1.08 V) | extracted core | pdown |
| Model against transistors, quadrature error with the I tank 1% up | at most 1.5 deg (typical) | 1.15 deg (-8.92 against -10.07) | 0.81 deg | 1.44 deg | model and extracted core | model |
| Sequencer bench, failed checks (72 cases, 540 checks) | 0 | 0 | | | RTL in d_cosim, Verilog-A model | seqtb |
| Sequencer reset test, unknown outputs (68 samples) | 0 | 0 | | | RTL in Icarus | seqtb |
| Routed sequencer: routing DRC and antenna violations | 0 | 0 | | | routed layout, slow and fast Liberty | flow |
| Routed sequencer: worst setup and hold slack, 5% derate | at least 0 ns | 4.13 ns, 0.113 ns | | | routed layout, slow and fast Liberty | flow |
| Phase noise at 1 MHz, Leeson estimate from .noise | at most -112 dBc/Hz (stretch) | -117.6 dBc/Hz | -119.9 dBc/Hz | -115.7 dBc/Hz | extracted core | pnoise |

The project's own rows in the same run:

| Row | Limit | typical | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| Core alone, systematic quadrature error | at most 1 deg | 0.37 deg | 0.23 deg | 0.20 deg | extracted core | core (wq_core.toml) |
| Core alone, largest difference of the tank nodes' wiring capacitance | at most 3.5 fF | 1.42 fF | | | extracted core | core (wq_core.toml) |
| Core alone, reverse-kick quadrature error | at most 4 deg | 0.37 deg | 0.27 deg | 0.21 deg | extracted core | core |
| Bank steps, largest error against the mean step | at most 0.5 LSB | 0.131 | 0.135 | 0.124 | extracted core, schematic bank | model |
| Rule LU.b margin, worst N+ point | at least 0 um | 16.55 um | | | drawn core | rules (wq_core.toml) |
| Wide-metal spacing margins, Metal1, Metal2 to 5, 10 um lines | at least 0 um | 2.00, 0.46, 2.00 um | | | drawn core | rules (wq_core.toml) |
| Bias line settling | at most 20 ns | | 9.06 ns (worst) | | schematic | bias |
| Buffer gain into the mixer load | at least 0.65 | | 0.731 (worst) | | schematic | buffer |
| Monitor delay, 0.45 V to amp_ok | at most 8 ns | 6.30 ns (worst) | | | schematic | monitor |

The wq_core configuration also passes DRC with the kit's KLayout deck, LVS and its extraction check, and its planted layout fault (tail_unit_on_wrong_net) is caught by LVS. The macro has three planted faults, and the faults check passes in 185 s: coupling_not_inverted patches the core's schematic and layout script alike and is caught by the core bench's row core_reverse_start, bank_unit_on_wrong_code moves the model bench's bank figures and is caught by bank_steps, and capture_after_timeout lets the sequencer's capture run on after the time-out and is caught by seqtb.

The qmc setting is the worst of a search at typical (doc/qmc.rst). The fast corner turns out much worse at that setting (3.09 deg at 2.685 GHz, 200 MHz above the band) than at typical, so the search's choice of corner, made on code 0 at 1.0 V, did not find the worst corner for this setting. The stretch row of 2 degrees is missed there, and no fix has been tried yet. The run carries one note that is not a failure: a qmc sample's operating point converged only through ngspice's transient fallback.

The wake bench also prints the times behind the ready figure. At the slow corner the bias line settles in 10.6 ns, amp_ok comes 36.2 ns after enable, and the refclk edge 50 ps before it is missed, as the row wake_missed_edge checks at every corner. From a reverse-sequence kick with an edge 50 ps after amp_ok, ready comes at 61.5 ns and the LO has settled by then. The sequencer's time-out now sets fault one refclk edge later than before, and ready is unchanged (78.68 ns at typical before and after).

Other runs are recorded in doc/: the model, its imbalance record and tuning curves (doc/model.rst), the phase-noise estimate (doc/pnoise.rst), the varactor C-V at three corners (`make cv`), the qmc setting search (`make qmc-setting`), the refclk phase sweep, the wake-up at the lowest frequency and the crossings (doc/corners.rst), the drawn core (doc/layout.rst) and the re-enable run on transistors (`make reenable`, both cases pass at typical, before the core was drawn and before the sequencer's time-out change).

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list (signoff/pending).
- ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`), OpenVAF, Icarus Verilog (`iverilog`, `vvp`), Magic with the kit's tech files, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (with its Yosys and OpenROAD), GNU make, tclsh 8.6 with tcltest, Python 3, and a Python named by `$PYTHON_EXE` that has the klayout module.

## Use

Two commands do all the set-up and work:

```
make typical    # the wake bench on the whole macro at typical (about 8 minutes), then a table of its figures
make test       # the unit tests, then signoff run on signoff/wq_core.toml and signoff/wader_quad.toml
```

`make layout` draws the core (layout/wq_core.tcl in Magic), extracts it and writes the netlist that every bench simulates; `make test` builds it first.

`make model` compiles the envelope model with OpenVAF, and `make flow` takes the sequencer through the stock OpenROAD flow into build/flow/ and prints its violations and slacks. The model's long records are make targets that need Python 3 with matplotlib for their plots, named by `PYTHON=`: `make model-imbalance` (quadrature error against a capacitance rise of either tank) and `make tuning-curves` (all codes at three corners beside the tune bench's band ends, read from a signoff run's folders named by `TUNE_RUNS=`), both in doc/model.rst; `make wake-plot` draws the wake-up at typical. The datasheet is doc/datasheet.rst.

The phase trim's records are make targets too (doc/trim.rst): `make trim-gain` (reach and step at both full-scale codes at each corner's band ends), `make trim-typical` (the CI search at typical), `make trim-bisect` (bisection at typical and fast), `make trim-drift` (the code read again at the other band end and at -40 and 125 C), `make trim-keep` (a sample keeps its mismatch over the search's runs) and `make wake-trim` (the wake bench at both full-scale codes at the slow corner). The model's trim and sensitivity records are `make sensitivity`, `make model-residual` and `make trim-curve` (doc/model.rst). `make tank-load` measures the buffers' and monitor's load on the tank nodes, which the core bench's capacitors stand for.

`make cv` records the varactor's C-V at three corners (doc/varactor_cv.rst; its plot needs Python 3 with matplotlib, named by `PYTHON=`), and `make seq-smoke` runs the sequencer alone in d_cosim. The long runs outside CI are make targets too: `make qmc-setting` (doc/qmc.rst), `make wake-phase`, `make wake-lowest` and `make crossings` (doc/corners.rst), `make reenable` (doc/reenable.rst) and `make layout-png` (doc/layout.rst).

## Bench times

Wall time of each bench in the clean-clone CI run named above, from its run folders. Each run is one ngspice thread (the flow runs OpenROAD with two), so the sum of the run times is about the bench's CPU time; runs of one bench go in parallel across corners and samples on 8 slots.

| Bench | Runs | Longest run | CPU time, all runs | Starts, ends (s into the spec check) |
|---|---|---|---|---|
| wake | 3 | 542 s | 27 min | 315, 857 |
| qmc | 90 | 26 s | 27 min | 0, 328 |
| tune | 3 | 497 s | 24 min | 0, 497 |
| model | 3 | 89 s | 4.1 min | 324, 597 |
| monitor | 3 | 51 s | 2.5 min | 482, 535 |
| flow | 1 | 105 s | 1.8 min | 341, 446 |
| pnoise | 3 | 33 s | 1.5 min | 413, 475 |
| core | 3 | 12 s | 0.6 min | 496, 519 |
| bias | 3 | 11 s | 0.5 min | 460, 483 |
| buffer | 3 | 4 s | 0.2 min | 475, 484 |
| seqtb | 1 | 13 s | 0.2 min | 328, 341 |
| pdown | 2 | 2 s | 0.1 min | 322, 532 |

The whole `.ci/run` took 18 minutes: the build and the wq_core configuration under a minute, the macro's spec check 14 minutes and its three planted faults 3 minutes. The wake bench is still the critical path. It now shares the slots with the model, flow and phase-noise benches, and its longest run took 542 s, against 537 s before them. The run before it, of the commit that checks OpenVAF and Icarus in CI, gave the same figures in 20 minutes, and so did the last run, of the commit that gives the posts and the model one marks reader, in 21 minutes (both configurations SIGNOFF PASS).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the Verilog-A model, its bench (block runs, parameters, agreement) and its long records |
| flow/ | the sequencer's OpenROAD flow: driver script, settings and SDC |
| benches/ | ngspice decks, their shared harness and the Tcl post scripts |
| meas/ | the Tcl measurement package (`wqmeas`) |
| tests/ | tcltest cases, the Icarus reset testbench, test inputs in tests/cases/ (seqtb's case table in tests/cases/seqtb/), planted faults in tests/faults/ |
| layout/ | the Magic script that draws the core, the GDS and netlist fix-ups after it, the rule-margin script and the layout plot |
| signoff/ | the macro's configuration, the drawn core's own configuration (wq_core.toml), the copied locked limits and the pending list |
| doc/ | datasheet, design review table, failure notes, notes on the model, phase noise, the varactor C-V, the drawn core, the qmc setting, corners and re-enable |

A deck that writes a record for a post script also writes the stop time it planned for it, as one number in NAME.stop beside NAME.txt. The post scripts end their windows at that time, and `wqmeas` refuses a record that ends before it or runs past it, so a transient that stops short fails its post rather than being measured on what it reached.
