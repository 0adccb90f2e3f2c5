# BABT analog test bus

BABT brings internal bias, reference and regulator nodes of a SKY130 processor die to one
analog pad, where the production tester reads them. An 8:1 transmission-gate multiplexer of
low-threshold devices picks one node, and a trimmed unity-gain buffer copies it to the pad.
The buffer is a two-stage Miller amplifier whose input cascodes are bootstrapped from the
input pair's common source. A SystemVerilog sequencer switches channels break-before-make
and powers the bus down with the pad released. The offset is trimmed by a five-bit current
DAC, whose code the tester chooses with `babt.trim` and fuses.

The bus works from 1.62 to 1.98 V and -40 to 125 C, over inputs of 0.3 to 0.75 V.

```
 vccd domain                      VDD domain
 +-----------+  ch_en[7:0]  +-----------+ en, en_b  +-----------+
 | babt_seq  |--pd, oe ---->| 15 x      |---------->| babt_mux8 |<-- ch[7:0]  (10 kohm nodes)
 | (RTL)     |--trim[4:0]-->| lvlshift  |           +-----+-----+
 +-----------+              +-----+-----+                 | bus
   clk rst_n en sel[2:0]          | pd, trim      +-------v----------------+      +------------+
   trim_code[4:0]                 +-------------->| babt_core              | out  | babt_outsw |--+-- pad
                                                  |  babt_buffer (Cc, Rz)  |----->|            |  |  12 pF + ESD pad
 ibias (10 uA in) --> babt_bias --vbn, vbp, vbpc->|  babt_trimdac          |      +------------+  |
                                                  +-------^----------------+                      |
                                                          +------------------- fb ----------------+
```

## Results

Every figure below comes from the schematic netlists, in the sign-off run
`signoff run signoff/babt.toml` (kind models, SKY130 at tt, ss_cold and ff_hot). No layout
is drawn yet, so nothing here is extracted.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Offset after trim, 0.6 V, 20 seeds | <= 3 mV | 0.247 mV | 1.188 mV | ff_hot | met (schematic) |
| Settling to 1 mV after a switch | <= 500 ns | 121.7 ns | 135.8 ns | ss_cold | met |
| Gain error, 0.3 to 0.75 V | <= 1.0 % | 0.470 % | 15.3 % | ff_hot | missed |
| -3 dB bandwidth, 12 pF | >= 10 MHz | 17.6 MHz | 15.1 MHz | ff_hot, 0.3 V | met (schematic) |
| Phase margin, 2 to 15 pF | >= 55 deg | 66.7 deg | 61.3 deg | ff_hot, 15 pF, 0.75 V | met (schematic) |
| PSRR at 10 kHz | >= 50 dB | 76.7 dB | 49.3 dB | ff_hot, 0.3 V | missed |
| VDD current, active | <= 0.8 mA | 0.553 mA | | tt only | met |
| VDD current, power-down | <= 2 uA | | 0.019 uA | ff_hot only | met |
| Function, typical corner | 10 of 10 | 10 | | tt only | met |
| Function, every corner | 10 of 10 | 10 | 7 | ff_hot | missed |
| Start-up out of power-down | <= 5 us | 0.278 us | 0.292 us | ss_cold | met |
| Power-off behaviour (project row) | 10 of 10 | 10 | 10 | every corner | met |
| Sequencer bench failures | 0 | 0 | | RTL | met |
| Unknown outputs after reset | 0 | 0 | | RTL | met |
| Model against transistors | <= 1 mV | | | | not built |
| Sequencer flow setup, hold, routing | >= 0 ns, 0 | | | | not built |
| Gain error at tt (stretch) | <= 0.4 % | 0.470 % | | tt only | missed |
| Input-referred noise (stretch) | <= 200 uV | 68.0 uV | 83.4 uV | ff_hot | met |

The three misses at ff_hot share one cause. At 0.3 V input the low-threshold pair needs only
0.12 V of gate drive there, while the second stage holds its gate near 0.42 V, so the
input-side cascode is left with 16 mV and the pair falls out of saturation. The headroom
table in `doc/headroom.rst` and the note in `doc/failures.rst` give the figures. Every open
item is listed in `signoff/pending`, which CI prints.

## Blocks

| Block | Ports | Job |
|---|---|---|
| babt_bias | vdd vss ibias pd pd_b vbn vbp vbpc | Mirror chain from the 10 uA reference sunk at ibias, with its own header |
| babt_buffer | vdd vss inp fb out ia ib vbn vbp pd | Two-stage Miller amplifier with bootstrapped input cascodes and a header for each stage |
| babt_trimdac | vdd vss t[4:0] t_b[4:0] ia ib vbp vbpc pd | Five binary-weighted current bits, each steered to ia or ib |
| babt_core | vdd vss inp fb out vbn vbp vbpc pd t[4:0] t_b[4:0] | Buffer and trim DAC, the core to be drawn |
| babt_mux8 | ch[7:0] en[7:0] en_b[7:0] bus vdd vss | Eight transmission gates onto one bus |
| babt_outsw | out pad oe oe_b vdd vss | Series output switch inside the loop, feedback sensed on the pad side |
| babt_lvlshift | in vccd vdd vss q q_b | Cross-coupled shifter from vccd to VDD, q high while vccd is absent |
| babt_top | vdd vss vccd ibias ch[7:0] ch_en_n[7:0] oe_n pd trim[4:0] pad | The bus, with fifteen shifters (not a listed cell) |
| babt_seq (RTL) | clk rst_n en sel[2:0] trim_code[4:0] to ch_en[7:0] pd oe trim[4:0] ready | Sequencer, 50 MHz |

The datasheet is `doc/datasheet.rst`. The design review is `doc/design_review.rst`.

## Running it

Two commands set up and run everything on a fresh machine, from the project's root:

- `make sim` builds the sequencer and the DAC netlist, installs the Python packages, and
  simulates the whole circuit at tt under the sequencer, printing each channel's read
  (`readN_pad` against `readN_want`) and each pad release.
- `make test` is what CI runs: pytest, then `signoff run signoff/babt.toml` whole, then
  `signoff/pending`. The whole run took 7 minutes on 8 cores in a clean clone.

Other targets: `make gmid` (gm/ID tables in `build/gmid`), `make headroom` (operating-point
table in `doc/headroom.rst`), `make plots` (datasheet plots in `doc/plots` from the last
sign-off run, which needs matplotlib and installs it), `make rtl-bench` and `make clean`.

The project needs these tools on PATH: `signoff`, ngspice 45 with libngspice, Icarus
Verilog 13, GNU make and Python 3.11. The SKY130A kit must be under `$PDK_ROOT`.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. Its last line gives
the verdict, and only SIGNOFF PASS is signed off. The bus now ends SIGNOFF OPEN, because
every failing item is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit per block; `babt_trimdac.spice` is generated by `babt_trimdac.py` |
| `rtl/` | Sequencer, its d_cosim wrapper and its self-checking testbench |
| `benches/` | ngspice decks, one per row, and the shared testbench netlists |
| `babt/` | gm/ID tables, trim procedure, trim bench, measurements, headroom table, plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, headroom table, plots |
