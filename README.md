# BABT analog test bus

BABT brings internal bias, reference and regulator nodes of a SKY130 processor die to one
analog pad, where the production tester reads them. Two banks of eight low-threshold nfet
switches pick one node, a bank switch joins that bank's bus to the buffer, and a trimmed
unity-gain buffer copies it to the pad. The buffer is a two-stage Miller amplifier whose input
cascodes are bootstrapped from the input pair's common source. A SystemVerilog sequencer
switches channels and banks break-before-make, powers the bus down with the pad released, and
holds the trim code, which it reads from the die's fuse word or takes from the tester. The
offset is trimmed by a five-bit current DAC, whose code the tester chooses with `babt.trim`
and fuses.

The bus works from 1.62 to 1.98 V and -40 to 125 C, over inputs of 0.3 to 0.75 V. Every
signal switch is an nfet_01v8_lvt alone, so no node, bus or pad is joined to another while
VDD is absent.

```
 vccd domain                       VDD domain
 +------------+ ch_en[15:0]  +-----------+ en     +-----------+ bus_a
 | babt_seq   |--bank_en---->| 26 x      |------->| babt_mux8 |<-- ch[7:0]   (10 kohm nodes)
 | (RTL)      |--pd, oe ---->| lvlshift  |        | bank A    |------+
 |            |--boost ----->|           |        +-----------+      |   +-----------+ inp
 |            |--trim[4:0]-->|           |------->| babt_mux8 |------+-->| babt_bank |-----+
 +------------+              +-----+-----+  en    | bank B    | bus_b    +-----------+     |
   clk rst_n en sel[3:0]           | pd, boost,   +-----------+<-- ch[15:8]                |
   trim_code trim_load             | trim             +------------------------------------+
   fuse_word fuse_valid            |                  |
                                   |          +-------v----------------+      +------------+
 ibias (10 uA in) --> babt_bias ---+--------->| babt_core              | out  | babt_outsw |--+-- pad
                      vbn, vbp, vbpc          |  babt_buffer (Cc, Rz)  |----->|            |  |  12 pF + ESD pad
                                              |  babt_trimdac          |      +------------+  |
                                              +-------^----------------+                      |
                                                      +------------------- fb ----------------+
```

## Results

The figures below come from `signoff run` on `signoff/babt.toml` (kind models) and
`signoff/babt_core.toml` (kind analog) in the clean-clone CI run at commit fc8b484, at tt,
ss_cold, ff_hot and fs_hot. Every row was met. In `signoff/babt.toml` every block (core, bias,
both mux banks, bank switch, output switch and the 26 level shifters) and the benches' kit logic
cells are simulated from their extracted layouts, so the source column reads "extracted layout".
The wires that join the blocks in the macro are not in those runs; the macro's own configuration
simulates its whole extraction (below). Every extraction carries wire capacitance only, not wire
resistance. The mismatch rows use 20 fixed seeds a corner.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Offset after trim, 0.6 V, worst of 20 seeds | <= 3 mV | 0.340 mV | 0.465 mV | 0.791 mV | 0.745 mV | extracted layout | met |
| Settling to 1 mV after a switch, within and across banks | <= 500 ns | 172.7 ns | 154.9 ns | 187.2 ns | 211.6 ns | extracted layout | met |
| Gain error, 0.3 to 0.75 V | <= 1.0 % | 0.139 % | 0.133 % | 0.173 % | 0.216 % | extracted layout | met |
| -3 dB bandwidth, 12 pF, worst input | >= 10 MHz | 17.6 MHz | 19.3 MHz | 16.3 MHz | 12.6 MHz | extracted layout | met |
| Phase margin, 2 to 15 pF, worst load and input | >= 55 deg | 68.5 deg | 73.5 deg | 59.5 deg | 68.7 deg | extracted layout | met |
| PSRR at 10 kHz, worst input | >= 50 dB | 77.4 dB | 69.2 dB | 82.1 dB | 72.7 dB | extracted layout | met |
| VDD current, active | <= 0.8 mA | 0.343 mA |  |  |  | extracted layout | met (tt row) |
| VDD current, power-down | <= 2 uA |  |  | 0.020 uA |  | extracted layout | met (ff_hot row) |
| Function on bank A, typical corner | 10 of 10 | 10 |  |  |  | extracted layout | met |
| Function on bank A, every corner | 10 of 10 | 10 | 10 | 10 | 10 | extracted layout | met |
| Reads on bank B with the fused trim code | 8 of 8 | 8 | 8 | 8 | 8 | extracted layout | met |
| Start-up from a settled power-down, 0.3 V channel | <= 5 us | 1.154 us | 1.205 us | 0.956 us | 1.529 us | extracted layout | met |
| Power-off behaviour (project row) | 12 of 12 | 12 | 12 | 12 | 12 | extracted layout | met |
| Phase margin at 1.62 V, 15 pF (project row) | >= 55 deg |  |  | 58.4 deg |  | extracted layout | met (ff_hot row) |
| Sequencer bench failures | 0 | 0 |  |  |  | RTL | met |
| Unknown outputs after reset | 0 | 0 |  |  |  | RTL | met |
| Pair VDS at 0.3 and 0.75 V (project row) | >= 3 kT/q | 5.44 | 7.08 | 4.11 | 4.94 | extracted layout | met |
| Leakage of the open switches, both banks (project row) | <= 100 uV | 0.001 uV | 0.000 uV | 0.409 uV | 0.212 uV | extracted layout | met |
| Peak charge from a node, worst event (project row) | <= 500 fC | 135 fC | 177 fC | 140 fC | 150 fC | extracted layout | met |
| Model against transistors, 32 codes | <= 1 mV | 0.015 mV | 0.015 mV | 0.026 mV | 0.021 mV | model and extracted layout | met |
| Sequencer setup slack, slow and fast, 5 % derate | >= 0 ns | 11.25 ns |  |  |  | routed sequencer | met |
| Sequencer hold slack, slow and fast, 5 % derate | >= 0 ns | 0.140 ns |  |  |  | routed sequencer | met |
| Sequencer routing and antenna violations | 0 | 0 |  |  |  | routed sequencer | met |
| Gain error at tt (stretch) | <= 0.4 % | 0.139 % |  |  |  | extracted layout | met |
| Input-referred noise (stretch), with the source | <= 200 uV | 67.2 uV | 56.0 uV | 82.3 uV | 82.7 uV | extracted layout | met |
| Offset after trim on the core's own configuration, worst of 20 seeds | <= 3 mV | 0.307 mV | 0.723 mV | 1.142 mV | 0.683 mV | extracted layout (blocks around the core from schematics) | met |

The stretch noise row holds the total with the 10 kohm source's own noise. The buffer
alone gives 53.5 uV at tt and 67.6 uV at ff_hot.

Every block is drawn by its own gdstk script and signed off in a configuration of its own, with
zero DRC errors in KLayout and Magic, an LVS match and one row on the block alone, each at
SIGNOFF PASS:

| Block | Size (um) | Area (um2) | Row on the block alone | Worst |
|---|---|---|---|---|
| babt_core | 189.4 x 194.3 | 36,791 | offset, bandwidth and phase margin (`signoff/babt_core.toml`) | 1.142 mV, 12.8 MHz, 59.4 deg |
| babt_bias | 67.5 x 88.8 | 5,991 | bias current error <= 10 % | 6.1 % (ff_hot) |
| babt_mux8 | 10.6 x 12.5 | 132 | channel R_on at 0.75 V <= 2 kohm | 1,132 ohm (ss_cold) |
| babt_bank | 7.8 x 12.7 | 98 | bank R_on at 0.75 V <= 1 kohm | 765 ohm (ss_cold) |
| babt_outsw | 6.8 x 14.8 | 100 | output R_on at 0.75 V <= 60 ohm | 46.1 ohm (fs_hot) |
| babt_lvlshift | 10.9 x 21.1 | 230 | delay at vccd 1.62 V, VDD 1.98 V <= 10 ns | 8.31 ns (ss_cold) |
| babt_top (macro) | 324.9 x 259.7 | 84,364 | bandwidth on its whole extraction >= 10 MHz, LEF checked | 12.4 MHz (fs_hot) |

The core's mirror is redrawn ABBA BAAB with a dummy at each end, so its halves share one
centroid. The macro joins the blocks with straight wires in one routing channel above the row
of 26 shifters, with every pin on its boundary, and Magic writes its LEF abstract. Its Verilog
pin view (`rtl/babt_top.v`) is compiled in CI with the sequencer (`rtl/babt_bus.sv`). The trim
range covers every seed with codes 9 to 19 of 0 to 31, and the step is 0.60 to 0.70 mV. The untrimmed
offset at tt (code 16) has a mean of +0.40 mV and a sigma of 1.48 mV over the 20 seeds.

Power-up leaves the node under test alone. In power-down vbp is parked at VDD behind a cut from
the reference, and for 1 us after power-up the sequencer's boost feeds vbn and bypasses the
bias filter, so the tail turns on only after the nfet side. The charge bench reads the peak of
the running charge at every event. On the drawn bus, whose bank buses carry about 12 fF of wire
where the schematics assumed 0.2 pF, the worst event is 177 fC at ss_cold (269 fC before), and no
enable peaks above 177 fC. Peak / net in fC for every event, positive leaving the node:

| Event, node | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Enable on a bank B node, 0.3 V, first after power-on | -114 / -108 | -177 / -118 | -85 / -71 | +59 / -55 |
| Change to bank A, 0.75 V, bus A never connected | +133 / +41 | +135 / +49 | +136 / +37 | +150 / +79 |
| Old node at the change across banks | +3 / +3 | +3 / +3 | +4 / +4 | +3 / +3 |
| Change within bank A to 0.3 V, bus A at 0.75 V | -111 / -49 | -105 / -50 | -118 / -48 | -119 / -53 |
| Old node at the change within bank A | +3 / +3 | +3 / +3 | +3 / +3 | +3 / +3 |
| Change to bank B, 0.75 V, bus B last at 0.3 V | +135 / +43 | +130 / +44 | +140 / +42 | +136 / +48 |
| Old node at the change back to bank B | +3 / +3 | +3 / +3 | +4 / +4 | +3 / +3 |
| Disable, node at 0.75 V | +53 / +53 | +36 / +36 | +69 / +69 | +61 / +61 |
| Enable on the bank B node, 0.3 V, 1 us after a disable | -94 / -94 | -84 / -80 | -106 / -106 | -103 / -103 |
| Enable on the same node 60 ns after a disable | +72 / -47 | +70 / -32 | -48 / -48 | +41 / -35 |

`doc/datasheet.rst` gives the peak, net and pin excursion of every event before and after.

Every signal switch is an nfet_01v8_lvt alone, a departure from the specification's
low-threshold transmission-gate multiplexer, so the bus needs no supply order: with VDD at 0 V
and the nodes live at 0.3 and 0.75 V, no node draws more than 0.06 nA, against 3 to 16 uA with
the first release's transmission gates put back in a comparison run. The sequencer reads the
trim code from the die's fuse word (odd parity, fuse_valid through two flops and held high for
four clocks), or takes it from the tester by trim_load, and says which with trim_valid,
trim_override and fuse_error. Reset loads the dead time, so break-before-make holds across a
reset.

Six planted faults in `signoff/babt.toml`: a Miller capacitor typed a tenth of its size (phase
margin), a replica resistor at a tenth of its length (pair VDS), bit 4 of the trim code handed
to the core inverted (model against transistors), a sequencer that keeps the old channel
closed through the dead time and one that reads the fuse word without its synchroniser and
filter (sequencer bench), and bank B's switch wired to bank A's select in the schematic and the
bank's layout script (leakage). The core's configuration plants a short in the layout, and the
mux bank's configuration labels a channel's gate with the next channel's enable; LVS catches
both. The closing run caught all eight. The sequencer faults give 8,420 and 9,672 failures, the Miller capacitor a phase margin of -6.42 deg, the replica a pair VDS of 1.2 kT/q at ff_hot, the trim polarity 11.5 mV against the model, and the bank select 2.58 mV of leakage at ff_hot.

`signoff/pending`, which CI prints, is empty: every block is drawn and every row is met.

## Blocks

| Block | Ports | Job |
|---|---|---|
| babt_bias | vdd vss ibias pd pd_b boost boost_b vbn vbp vbpc | Mirror chain from the 10 uA reference sunk at ibias, with its own header, vbp parked at VDD in power-down behind a cut, and a filter bypass and a feed into vbn for the first 1 us after power-up |
| babt_buffer | vdd vss inp fb out ia ib vbn vbp pd | Two-stage Miller amplifier with bootstrapped input cascodes and a header for each stage |
| babt_trimdac | vdd vss t[4:0] t_b[4:0] ia ib vbp vbpc pd | Five binary-weighted current bits, each steered to ia or ib |
| babt_core | vdd vss inp fb out vbn vbp vbpc pd t[4:0] t_b[4:0] | Buffer and trim DAC, the drawn core |
| babt_mux8 | ch[7:0] en[7:0] bus vss | Eight nfet_01v8_lvt switches onto one bank bus, used for both banks |
| babt_bank | bus_a bus_b inp sel_a sel_a_b sel_b sel_b_b vss | The selected bank bus to the buffer's input, with a dummy on each complement |
| babt_outsw | out pad oe vss | Series output switch inside the loop, feedback sensed on the pad side |
| babt_lvlshift | in vccd vdd vss q q_b | Cross-coupled shifter from vccd to VDD, q high while vccd is absent |
| babt_top | vdd vss vccd ibias ch0 to ch15 ch_en_n0 to ch_en_n15 bank_en_n0 bank_en_n1 oe_n pd boost trim0 to trim4 pad | The macro: every block and 26 shifters, drawn as one cell with its LEF and a Verilog pin view (`rtl/babt_top.v`) |
| babt_seq (RTL) | clk rst_n en sel[3:0] trim_code[4:0] trim_load fuse_word[5:0] fuse_valid to ch_en[15:0] bank_en[1:0] pd oe boost trim[4:0] trim_valid trim_override fuse_error ready | Sequencer and trim register, 50 MHz |

The datasheet is `doc/datasheet.rst`. The design review is `doc/design_review.rst`.

## Running it

Two commands set up and run everything on a fresh machine, from the project's root:

- `make sim` builds the sequencer, the DAC netlist and every layout, installs the Python
  packages, and simulates the whole circuit at tt under the sequencer, printing each
  channel's read on bank A (`readN_pad` against `readN_want`) and on bank B
  (`bank_b_readN_pad`), the trim code that the fuse word loaded, and each pad release.
- `make test` is what CI runs: pytest, then `signoff run` whole on each configuration in
  `signoff/` (`babt.toml`, `babt_core.toml`, one for each other drawn block and `babt_top.toml`
  for the macro) on three quarters of the cores, then `signoff/pending`. On a clean clone of commit fc8b484 with an empty HOME the whole of
  `.ci/run` took 26 min 23 s on 8 cores (134 CPU minutes), with 351 pytest cases passed and
  every configuration at SIGNOFF PASS.

Other targets: `make flow` (the sequencer through the stock OpenROAD flow, results in
`build/flow`), `make yield` (1,000 dies through the model, table in `doc/yield.rst`, run by
hand and not in CI), `make gmid` (gm/ID tables in `build/gmid`), `make headroom` (operating-point
table in `doc/headroom.rst`), `make crossings` (the shortest benches at the process,
supply, temperature and passive pairings that the sign-off corners leave out, run by hand and
not in CI, table in `doc/crossings.rst`), `make layout` (every block's GDS, the macro's GDS and
its LEF in `build/layout`), `make layout-plot`, `make plots` (datasheet plots in `doc/plots` from the last sign-off run,
which needs matplotlib and installs it), `make rtl-bench` and `make clean`.

The project needs these tools on PATH: `signoff`, ngspice 45 with libngspice, Icarus
Verilog 13, Magic, netgen, KLayout, Yosys, OpenROAD, GNU make and Python 3.11, with gdstk
from PyPI. OpenROAD-flow-scripts must be in `$FLOW_HOME` and the SKY130A kit under
`$PDK_ROOT`, which every tool reads and none guesses.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. Its last line gives
the verdict, and only SIGNOFF PASS is signed off. Every configuration ends SIGNOFF PASS in the
closing run; `--release` was not rerun after the blocks were drawn.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit per block; `babt_trimdac.spice` is generated by `babt_trimdac.py` |
| `rtl/` | Sequencer, its d_cosim wrapper and its self-checking testbench, the macro's pin view and the two joined |
| `benches/` | ngspice decks, one per row, and the shared testbench netlists |
| `babt/` | gm/ID tables, trim procedure, trim bench, model and its bench, yield, bootstrap bench, measurements, headroom and crossings tables, plots |
| `flow/` | The sequencer's OpenROAD flow script, its configuration, constraints and hooks |
| `layout/` | One gdstk script per block, the shared device primitives, the macro's assembly script and its Magic LEF script, and the plot |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | Configurations (the whole bus, the core, each other block and the macro), the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, headroom, crossings and yield tables, plots |
