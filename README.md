# Wader-Quad

Wader-Quad is a power-gated quadrature LC oscillator hard macro in IHP SG13G2 for a 2.4 GHz direct-conversion receiver. It delivers four LO phases (I leading Q by 90 degrees) across 2.400 to 2.484 GHz into the passive mixer's LO gates, and raises `ready` within 100 ns of `enable`. It runs on a 1.08 to 1.32 V supply from -40 to 125 C and uses sg13_lv MOS only.

Two NMOS cross-coupled LC oscillators, each on a centre-tapped 2.5 nH coil tied to vdda, are locked in quadrature by coupling pairs at half the core current. Each coupling pair has split tails with a capacitor between its sources, so its current leads the other tank's voltage. That phase lead makes the I-leads-Q state the only stable one, so the sequence is set by the circuit and not by how the oscillator happens to start.

```
 vdda ─┬── coil_i (lumped, CT) ──┐              ┌── coil_q (lumped, CT) ──┬─ vdda
       │        ip  in           │              │          qp  qn         │
       │   ┌─────────┴───┴───────┴──────────────┴──────────┴───┴───────┐ │
       │   │ wq_core: cross pair I + coupling pair I (gates on qp/qn)   │ │
       │   │          cross pair Q + coupling pair Q (gates on in/ip)   │ │
       │   │          varactors (wells on vtune), tails on footers      │ │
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

Figures below are from the schematic (kit models, estimated wire loads of 20 fF a tank node, no layout yet), made by `signoff run signoff/wader_quad.toml` unless the row says otherwise. The specification's limits are in signoff/wader_quad.limits.toml.

RESULTS_TABLE

## Tools

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the pending list (signoff/pending).
- ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`), the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make and tclsh 8.6 with tcltest.

## Use

Two commands do all the set-up and work:

```
make typical    # builds the sequencer model and runs the whole circuit at typical, printing its figures
make test       # the measurement package's tcltest cases, then signoff run signoff/wader_quad.toml
```

`make cv` records the varactor's C-V at three corners (doc/varactor_cv.rst), and `make seq-smoke` runs the sequencer alone in d_cosim.

## Bench times

BENCH_TIMES

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, their shared harness and the Tcl post scripts |
| meas/ | the Tcl measurement package (`wqmeas`) |
| tests/ | tcltest cases, their generated inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the copied locked limits and the pending list |
| doc/ | design review table, failure notes, varactor C-V note |
