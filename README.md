# Wader-Quad

Wader-Quad is a power-gated quadrature LC oscillator hard macro in IHP SG13G2 for a 2.4 GHz direct-conversion receiver. It delivers four LO phases (I leading Q by 90 degrees) across 2.400 to 2.484 GHz into the passive mixer's LO gates, and raises `ready` within 100 ns of `enable`. It runs on a 1.08 to 1.32 V supply from -40 to 125 C and uses sg13_lv MOS only.

Two NMOS cross-coupled LC oscillators, each on a centre-tapped 2.5 nH coil tied to vdda, are locked in quadrature by coupling pairs at half the core current. Each coupling pair has split tails with a capacitor between its sources, so its current leads the other tank's voltage. That phase lead makes a start near zero amplitude, in either order, settle with I leading Q; once the oscillator runs at full amplitude with Q leading I, it stays there at the typical and slow corners, out of band and with `amp_ok` high.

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

The core, the banks, the bias, the buffers and the monitor are drawn (layout/, doc/layout.rst), and every bench simulates their extracted netlists, with parallel fingers merged and all of Magic's capacitance. The coils, the trim decoder and the interface cells stay schematic, and the wiring between the blocks keeps an estimated 12 fF a tank node in the top level. So the "extracted" figures below come from the extracted core and blocks inside a schematic top level. The model rows compare the Verilog-A model (doc/model.rst) with the extracted core, and the sequencer rows come from the RTL and its routed layout. The specification's limits are in signoff/wader_quad.limits.toml, and the datasheet is doc/datasheet.rst.

All figures are from the clean-clone CI run of e5ac8f2 (`bash .ci/run`, 8 cores, 29 minutes). The macro and the five drawn blocks' configurations all end in SIGNOFF PASS. A second clean-clone run of a7ac141 gave the same figures in 32.5 minutes, so the 30-minute aim is not met reliably. Still open on the pending list: the CI time, the trim's near-zero step, the stretch row on quadrature error (missed at the fast corner, 3.19 deg against 2) and the benches' integration accuracy.

| Row | Limit | typical | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| Coverage, best single code's margin | at least 0 MHz | 30.8 (code 2) | 33.1 (code 0) | 23.5 (code 5) | extracted | tune |
| LO amplitude at the mixer gate, least | at least 300 mV | 600 mV | 502 mV | 632 mV | extracted | tune |
| Start-up to 10% from either kick, designed sequence | at most 100 ns | 16.2 ns | 17.7 ns | 17.8 ns | extracted | tune |
| Quadrature error, worst of 30 mismatch samples (code 0, vtune 0.2 V) | at most 4 deg | 1.89 deg | 1.49 deg | 3.19 deg | extracted | qmc |
| Quadrature error, stretch | at most 2 deg | 1.89 deg | 1.49 deg | 3.19 deg, not met | extracted | qmc |
| Enable to ready, slowest refclk phase | at most 100 ns | 81.8 ns | 90.0 ns | 72.9 ns | extracted | wake |
| Amplitude departure from ready on | at most 10% | 0.21% | 0.20% | 0.16% | extracted | wake |
| Quadrature error from ready on | at most 4 deg | 0.06 deg | 0.10 deg | 0.07 deg | extracted | wake |
| Final quadrature error, whole circuit | at most 4 deg | 0.04 deg | 0.08 deg | 0.06 deg | extracted | wake |
| Active power, vdda and vddd | at most 25 mW (typical) | 19.4 mW | | | extracted | wake |
| Power-down vdda current | at most 3 uA (fast) | | | 1.56 uA (1.56 uA with vddd at 1.08 V) | extracted | pdown |
| Model against transistors, quadrature error with the I tank 1% up | at most 1.5 deg (typical) | 0.57 deg | | | model and extracted | model |
| Sequencer bench, failed checks | 0 | 0 | | | RTL in d_cosim, Verilog-A model | seqtb |
| Sequencer reset test, unknown outputs | 0 | 0 | | | RTL in Icarus | seqtb |
| Routed sequencer: routing DRC and antenna violations | 0 | 0 | | | routed layout, slow and fast Liberty | flow |
| Routed sequencer: worst setup and hold slack, 5% derate | at least 0 ns | 4.13 ns, 0.113 ns | | | routed layout, slow and fast Liberty | flow |
| Phase noise at 1 MHz, Leeson estimate from .noise, coupling FM included | at most -112 dBc/Hz (stretch) | -115.6 dBc/Hz | -117.4 dBc/Hz | -114.4 dBc/Hz | extracted | pnoise |

"Extracted" is the extracted core and blocks in the schematic top level. The project's own rows in the same run:

| Row | Limit | typical | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| Core alone, systematic quadrature error | at most 1 deg | 0.05 deg | 0.09 deg | 0.07 deg | extracted core and banks | core (wq_core.toml) |
| Core alone, largest difference of the tank nodes' wiring capacitance | at most 3.5 fF | 0.79 fF | | | extracted core | core (wq_core.toml) |
| Tank nodes over the core and every drawn block, largest difference | at most 3.5 fF | 0.79 fF | | | extracted | tune |
| Core alone, reverse-kick quadrature error | at most 4 deg | 0.06 deg | 0.10 deg | 0.07 deg | extracted | core |
| Core alone at trim +63 and -64, reverse kick against forward kick | at most 1 deg | 0.016, 0.028 deg | 0.042, 0.056 deg | 0.004, 0.019 deg | extracted | core |
| Core alone at trim +63 and -64, error after a reverse kick | at most 20 deg | 8.31, 8.50 deg | 6.52, 6.76 deg | 8.01, 8.20 deg | extracted | core |
| Trim DAC, least step against the mean step, 30 samples | at least 0.1 LSB | 0.354 | | | extracted core, schematic decoder | trimdac |
| Trim DAC, least step, no mismatch | at least 0.1 LSB | | 0.952 (worst) | | extracted core, schematic decoder | trimdac |
| Trim search residual, LO-only, worst of 30 (code 5, 0.41 V) | at most 0.5 deg | | | 0.177 deg | extracted | trim |
| I and Q amplitudes at the code the search set, worst of 30 | at most 5% | | | 2.7% | extracted | trim |
| Power-down vdda current at trim +63 and -64 | at most 3 uA (fast) | | | 1.56 uA | extracted | pdown |
| Phase noise at 1 MHz at trim +63 and -64 (stretch) | at most -112 dBc/Hz | -115.5 dBc/Hz | -117.4 dBc/Hz | -114.2 dBc/Hz | extracted | pnoise |
| Model against transistors at the qmc setting, I tank 1% up | at most 1.5 deg (fast) | | | 0.50 deg | model and extracted | model |
| Bank steps, largest error against the mean step | at most 0.5 LSB | 0.121 | 0.126 | 0.114 | extracted | bank (also wq_bank.toml) |
| Bias line settling | at most 20 ns | 9.42 ns | 10.81 ns | 5.23 ns | extracted bias | bias (wq_bias.toml) |
| Buffer gain into the mixer load | at least 0.65 | 0.751 | 0.717 | 0.738 | extracted buffer | buffer (wq_buffer.toml) |
| Monitor delay, 0.45 V to amp_ok | at most 8 ns | 7.20 ns | 6.73 ns | 7.23 ns | extracted monitor | monitor (wq_monitor.toml) |

The macro's configuration runs the block benches too, with the same figures to rounding (bias settling 9.63, 10.97 and 6.07 ns there; the macro's configuration adds rshunt=1e12 to the solver options, which the block configurations do not). Each drawn block's configuration passes DRC with the kit's KLayout deck, LVS and its extraction check, and holds the rule margins (doc/layout.rst). The planted layout faults tail_unit_on_wrong_net (core) and buffer_tail_order (buffer) are caught by LVS. The macro has four planted faults, and the faults check passes in 124 s: coupling_not_inverted and trim_line_on_wrong_pair patch the core's schematic and layout script alike and are caught by core_reverse_start and trim_monotonic_nominal, bank_unit_on_wrong_code patches the bank's schematic and layout script and is caught by bank_steps, and capture_after_timeout by seqtb. The phase trim is described in doc/trim.rst and in the datasheet's section on it.

The wake bench also prints the times behind the ready figure. At the slow corner amp_ok comes 39.9 ns after enable, and the refclk edge 50 ps before it is missed, as the row wake_missed_edge checks at every corner. The drawn monitor first brought amp_ok to 55.8 ns there, and its reference stack and a start-up source on bias_low brought it back (doc/failures.rst). At trim +63 and -64 the slow corner's ready comes at 90.4 ns (`make wake-trim` on e5ac8f2, every block drawn).

Other runs are recorded in doc/: the phase trim's sizing, search and drift records (doc/trim.rst), the model, its imbalance, sensitivity, residual and trim records and tuning curves (doc/model.rst), the phase-noise estimate (doc/pnoise.rst), the varactor C-V at three corners (`make cv`), the qmc setting search (`make qmc-setting`), the refclk phase sweep, the wake-up at the lowest frequency and the crossings (doc/corners.rst), the drawn core (doc/layout.rst) and the re-enable run on transistors (`make reenable`, both cases pass at typical, before the core was drawn and before the sequencer's time-out change).

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list (signoff/pending).
- ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`), OpenVAF, Icarus Verilog (`iverilog`, `vvp`), Magic with the kit's tech files, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (with its Yosys and OpenROAD), GNU make, tclsh 8.6 with tcltest, Python 3, and a Python named by `$PYTHON_EXE` that has the klayout module.

## Use

Two commands do all the set-up and work:

```
make typical    # the wake bench on the whole macro at typical (up to about 16 minutes), then a table of its figures
make test       # the unit tests, then signoff run on signoff/wq_core.toml and signoff/wader_quad.toml
```

`make layout` draws the core (layout/wq_core.tcl in Magic), extracts it and writes the netlist that every bench simulates; `make test` builds it first.

`make model` compiles the envelope model with OpenVAF, and `make flow` takes the sequencer through the stock OpenROAD flow into build/flow/ and prints its violations and slacks. The model's long records are make targets that need Python 3 with matplotlib for their plots, named by `PYTHON=`: `make model-imbalance` (quadrature error against a capacitance rise of either tank) and `make tuning-curves` (all codes at three corners beside the tune bench's band ends, read from a signoff run's folders named by `TUNE_RUNS=`), both in doc/model.rst; `make wake-plot` draws the wake-up at typical. The datasheet is doc/datasheet.rst.

The phase trim's records are make targets too (doc/trim.rst): `make trim-gain` (reach and step at both full-scale codes at each corner's band ends), `make trim-typical` (the CI search at typical), `make trim-bisect` (bisection at typical and fast), `make trim-drift` (the code read again at the other band end and at -40 and 125 C), `make trim-keep` (a sample keeps its mismatch over the search's runs) and `make wake-trim` (the wake bench at both full-scale codes at the slow corner). The model's trim and sensitivity records are `make sensitivity`, `make model-residual` and `make trim-curve` (doc/model.rst). `make tank-load` measures the buffers' and monitor's load on the tank nodes, which the core bench's capacitors stand for.

`make cv` records the varactor's C-V at three corners (doc/varactor_cv.rst; its plot needs Python 3 with matplotlib, named by `PYTHON=`), and `make seq-smoke` runs the sequencer alone in d_cosim. The long runs outside CI are make targets too: `make qmc-setting` (doc/qmc.rst), `make wake-phase`, `make wake-lowest` and `make crossings` (doc/corners.rst), `make reenable` (doc/reenable.rst) and `make layout-png` (doc/layout.rst).

## Bench times

Wall time of each bench in the clean-clone CI run named above, from its run folders (the first file of a run to its last). Each run is one ngspice thread (the flow runs OpenROAD with two), so the sum of the run times is about the bench's CPU time; runs of one bench go in parallel across corners and samples on 8 slots.

| Bench | Runs | Longest run | CPU time, all runs | Starts, ends (s into the spec check) |
|---|---|---|---|---|
| trim | 30 | 136 s | 58 min | 910, 1536 |
| qmc | 90 | 74 s | 46 min | 0, 557 |
| wake | 3 | 718 s | 34 min | 538, 1260 |
| tune | 3 | 684 s | 34 min | 0, 684 |
| pnoise | 9 | 89 s | 12 min | 655, 988 |
| model | 2 | 167 s | 5.4 min | 556, 1576 |
| core | 3 | 75 s | 3.5 min | 745, 826 |
| trimdac | 33 | 5 s | 2.2 min | 773, 830 |
| monitor | 3 | 39 s | 1.9 min | 714, 771 |
| flow | 1 | 88 s | 1.5 min | 567, 655 |
| bias | 3 | 9 s | 0.4 min | 684, 708 |
| pdown | 4 | 4 s | 0.2 min | 553, 831 |
| bank | 3 | 5 s | 0.2 min | 761, 773 |
| seqtb | 1 | 10 s | 0.2 min | 557, 567 |
| buffer | 3 | 2 s | 0.1 min | 708, 714 |

The whole `.ci/run` took 29.1 minutes (1746 s): the build and the unit tests about half a minute, the macro's spec check 1597 s (199 CPU-minutes of runs) and its four planted faults 124 s. The five drawn blocks' own configurations (DRC, LVS, extraction, their rows and rule margins, the core's bench and the buffer's planted fault) run beside the macro's check and ended before it. The previous clean-clone run took 36 minutes and 244 CPU-minutes of runs with only the core drawn. The cut came from the benches, not from the circuit's samples or settings: the static code and trim words are ideal levels instead of 11 kit buffers and two tie cells (52 transistors in every transient), the trim decoder gates on en with NAND2 and NOR2 cells (76 transistors instead of 94, the same power-down gating), the tune bench's frequency-only runs start from a 30 mV kick and stop at 22 ns (0.14 MHz at most from the 1 mV, 30 ns figure), and the wake bench's passes that only look for amp_ok halt once it has risen. A qmc run at the fast corner, timed outside CI, took 20% less CPU after the first two. A second clean-clone run, of a7ac141 (the same circuits and figures; only layout-script refactors with byte-identical extractions and documents changed), took 32.5 minutes (1950 s, spec check 1790 s, 224 CPU-minutes of runs), so the bound of 30 minutes is met in one run and missed in the other, and the item stays on the pending list. Earlier clean-clone runs of one tree also spread by about 15% in CPU time on this machine.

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
| layout/ | the Magic scripts that draw the core and the other blocks, their shared procedures, the GDS and netlist fix-ups after them, the rule-margin script and the layout plots |
| signoff/ | the macro's configuration, each drawn block's own configuration (wq_core.toml, wq_bank.toml, wq_bias.toml, wq_buffer.toml, wq_monitor.toml), the copied locked limits and the pending list |
| doc/ | datasheet, design review table, failure notes, notes on the phase trim, the model, phase noise, the varactor C-V, the drawn core, the qmc setting, corners and re-enable |

A deck that writes a record for a post script also writes the stop time it planned for it, as one number in NAME.stop beside NAME.txt. The post scripts end their windows at that time, and `wqmeas` refuses a record that ends before it or runs past it, so a transient that stops short fails its post rather than being measured on what it reached.
