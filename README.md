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
`signoff/babt_core.toml` (kind analog) in the clean-clone CI run at commit 43fe79e, at tt,
ss_cold, ff_hot and fs_hot. Every row was met in both. In both runs the core (buffer and trim
DAC) is its extraction from the drawn layout, and the bias, both mux banks, the bank switch,
the output switch and the level shifters around it are schematics with estimated wire loads,
so the source column reads "extracted core". The mismatch rows use 20 fixed seeds a corner.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Offset after trim, 0.6 V, worst of 20 seeds | <= 3 mV | 0.295 mV | 0.779 mV | 1.080 mV | 0.468 mV | extracted core | met |
| Settling to 1 mV after a switch, within and across banks | <= 500 ns | 155.0 ns | 134.3 ns | 176.5 ns | 180.6 ns | extracted core | met |
| Gain error, 0.3 to 0.75 V | <= 1.0 % | 0.147 % | 0.138 % | 0.181 % | 0.197 % | extracted core | met |
| -3 dB bandwidth, 12 pF, worst input | >= 10 MHz | 16.5 MHz | 17.8 MHz | 15.8 MHz | 12.5 MHz | extracted core | met |
| Phase margin, 2 to 15 pF, worst load and input | >= 55 deg | 71.3 deg | 76.3 deg | 62.0 deg | 71.4 deg | extracted core | met |
| PSRR at 10 kHz, worst input | >= 50 dB | 72.9 dB | 64.4 dB | 78.4 dB | 69.4 dB | extracted core | met |
| VDD current, active | <= 0.8 mA | 0.396 mA |  |  |  | extracted core | met (tt row) |
| VDD current, power-down | <= 2 uA |  |  | 0.017 uA |  | extracted core | met (ff_hot row) |
| Function on bank A, typical corner | 10 of 10 | 10 |  |  |  | extracted core | met |
| Function on bank A, every corner | 10 of 10 | 10 | 10 | 10 | 10 | extracted core | met |
| Reads on bank B with the fused trim code | 8 of 8 | 8 | 8 | 8 | 8 | extracted core | met |
| Start-up out of power-down, 0.3 V channel | <= 5 us | 1.033 us | 1.121 us | 0.877 us | 1.435 us | extracted core | met |
| Power-off behaviour (project row) | 12 of 12 | 12 | 12 | 12 | 12 | extracted core | met |
| Phase margin at 1.62 V, 15 pF (project row) | >= 55 deg |  |  | 61.2 deg |  | extracted core | met (ff_hot row) |
| Sequencer bench failures | 0 | 0 |  |  |  | RTL | met |
| Unknown outputs after reset | 0 | 0 |  |  |  | RTL | met |
| Pair VDS at 0.3 and 0.75 V (project row) | >= 3 kT/q | 5.11 | 6.48 | 3.94 | 4.78 | extracted core | met |
| Leakage of the open switches, both banks (project row) | <= 100 uV | 0.001 uV | 0.000 uV | 0.770 uV | 0.393 uV | extracted core | met |
| Peak charge from a node, worst event (project row) | <= 500 fC | 227 fC | 252 fC | 225 fC | 269 fC | extracted core | met |
| Model against transistors, 32 codes | <= 1 mV | 0.015 mV | 0.012 mV | 0.029 mV | 0.023 mV | model and extracted core | met |
| Sequencer setup slack, slow and fast, 5 % derate | >= 0 ns | 11.25 ns |  |  |  | routed sequencer | met |
| Sequencer hold slack, slow and fast, 5 % derate | >= 0 ns | 0.140 ns |  |  |  | routed sequencer | met |
| Sequencer routing and antenna violations | 0 | 0 |  |  |  | routed sequencer | met |
| Gain error at tt (stretch) | <= 0.4 % | 0.147 % |  |  |  | extracted core | met |
| Input-referred noise (stretch), with the source | <= 200 uV | 65.4 uV | 53.3 uV | 81.2 uV | 80.4 uV | extracted core | met |

The stretch noise row holds the total with the 10 kohm source's own noise. The buffer
alone gives 51.1 uV at tt and 66.2 uV at ff_hot.

The drawn core is 32,904 um2 (`babt_core.area_um2`), with zero DRC errors in KLayout and
Magic and an LVS match. The trim range covers every seed with codes 9 to 21 of 0 to 31, and
the step is 0.59 to 0.68 mV. The untrimmed offset at tt (code 16) has a mean of -0.07 mV and a sigma of 1.89 mV over
the 20 seeds. The soft power-up added devices ahead of the core in the netlist, which moves the
seeded mismatch draws, so each seed is another die than in the earlier release (the nominal
trim reading at tt is unchanged to the microvolt).

Power-up leaves the node under test alone. In power-down vbp is parked at VDD behind a cut from
the reference, and for 1 us after power-up the sequencer's boost feeds vbn and bypasses the
bias filter, so the tail turns on only after the nfet side. The charge bench reads the peak of
the running charge at every event, and the enable after a disable now peaks at -175 to -208 fC
(-488 to -911 fC before), within a few femtocoulombs of its net. The worst event is a change across banks onto a bus never connected since power-on, 269 fC at fs_hot,
and the peak VDD current in the first microsecond fell from 1.72 to 0.48 mA at tt.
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
filter (sequencer bench), and bank B's switch wired to bank A's select (leakage). The core's
configuration plants a short in the layout, which LVS catches. The closing run caught all six
and the short. The sequencer faults give 8,420 and 9,672 failures, the Miller capacitor a phase margin of -2.66 deg, the replica a pair VDS of 0.91 kT/q at ss_cold, the trim polarity 11.6 mV against the model, and the bank select 4.53 mV of leakage at ff_hot, which three corners of four catch.

`signoff/pending`, which CI prints, holds the blocks still to be drawn and the core's mirror,
which is redrawn with them.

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
  for the macro) on three quarters of the cores, then `signoff/pending`. On a clean clone of commit 43fe79e with an empty HOME the whole of
  `.ci/run` took 21 min 13 s on 8 cores (109 CPU minutes), with 346 pytest cases passed and
  both configurations at SIGNOFF PASS.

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
the verdict, and only SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS, with
and without `--release`.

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
