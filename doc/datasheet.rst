BABT analog test bus
====================

BABT copies one of sixteen internal nodes of a SKY130 die to an analog pad for the production
tester. The nodes sit in two banks of eight, each a row of nfet_01v8_lvt switches onto its own
bank bus, and a bank switch joins the selected bank's bus to a unity-gain buffer. The buffer
drives the pad through a series output switch, and its feedback is sensed on the pad side of
that switch, so the switch sits inside the loop and its resistance adds no error. The buffer's
mirror and second stage have their gates a level shift above their drains. Each shift is a
weakly inverted nfet_01v8_lvt of the mirror's own type, so the mirror drains sit near 4 kT/q
at every corner, and the bootstrapped cascodes keep their headroom down to 0.3 V of input. The
residual offset is removed by a five-bit current DAC in the buffer's mirror, trimmed once on
the tester and then read from the die's fuses.

Every figure in this datasheet comes from the sign-off run ``signoff run signoff/babt.toml``
of the clean-clone CI run at commit 4fd3962 unless another run is named. In it the core
(buffer and trim DAC) is simulated from its extracted layout and the other blocks from their
schematics, with estimated wire loads. The commits after 4fd3962 change a fault patch, the
power-off bench's window for the pad current, a plot's title and documents.

Operating conditions
--------------------

=========================  ===============  ==========================================
Quantity                   Range            Note
=========================  ===============  ==========================================
VDD (analog)               1.62 to 1.98 V   every analog block
vccd (logic)               1.62 to 1.98 V   sequencer and the shifters' input side
Temperature                -40 to 125 C
Channel input              0.3 to 0.75 V    each node modelled as a 10 kohm source
Pad load                   2 to 15 pF       plus the ESD pad; 12 pF for the rows
Bias reference             10 uA            sunk at ibias
Clock                      50 MHz           sequencer
rst_n                      low until vccd   held while vccd ramps, so no flop starts
                           is valid         with two channels or two banks enabled
=========================  ===============  ==========================================

Characteristics
---------------

The corners are tt, ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V,
125 C, res and cap low) and fs_hot (slow nfet, fast pfet, 1.62 V, 125 C, res and cap high).

=================================  ===========  ==========  ==========  ==========  ==========
Parameter                          Limit        tt          ss_cold     ff_hot      fs_hot
=================================  ===========  ==========  ==========  ==========  ==========
Offset after trim, 20 seeds        <= 3 mV      0.322 mV    0.815 mV    0.776 mV    0.577 mV
Settling to 1 mV after a switch    <= 500 ns    160 ns      134 ns      182 ns      192 ns
Gain error, 0.3 to 0.75 V          <= 1.0 %     0.147 %     0.138 %     0.181 %     0.197 %
-3 dB bandwidth, 12 pF             >= 10 MHz    16.5 MHz    17.8 MHz    15.8 MHz    12.5 MHz
Phase margin, 2 to 15 pF           >= 55 deg    71.3 deg    76.3 deg    61.9 deg    71.4 deg
PSRR at 10 kHz                     >= 50 dB     72.8 dB     64.4 dB     78.2 dB     69.4 dB
Start-up, 0.3 V channel            <= 5 us      0.31 us     0.37 us     0.24 us     0.42 us
Noise, 100 Hz to 10 MHz, total     <= 200 uV    65.6 uV     53.4 uV     81.7 uV     80.9 uV
Noise, buffer alone                             51.4 uV     39.4 uV     66.8 uV     65.7 uV
VDD current, active                <= 0.8 mA    0.396 mA
VDD current, power-down            <= 2 uA                              0.028 uA
Function on bank A                 10 of 10     10          10          10          10
Reads on bank B, fused code        8 of 8       8           8           8           8
Power-off behaviour                12 of 12     12          12          12          12
Phase margin at 1.62 V, 15 pF      >= 55 deg                            61.1 deg
Pair VDS, 0.3 and 0.75 V           >= 3 kT/q    5.11        6.48        3.94        4.78
Leakage of the open switches       <= 100 uV    0.001 uV    0.000 uV    0.770 uV    0.393 uV
Charge from a node, worst event    <= 1000 fC   177 fC      262 fC      167 fC      190 fC
Model against transistors          <= 1 mV      0.015 mV    0.012 mV    0.029 mV    0.023 mV
=================================  ===========  ==========  ==========  ==========  ==========

Each figure is the worst over the row's inputs and loads at that corner. Function counts eight
channel reads on bank A and two pad releases of the whole circuit under the sequencer. The
same run reads eight channels on bank B, entered from and left to bank A, after the trim code
has come in through the fuse word, and a bank B read counts only while the trim bits hold the
fused code with trim_valid high. The power-off row counts twelve checks of the power-off bench
(see Power-down and power-off below). The phase margin at 1.62 V is a project row at ff_hot,
the crossing where the least margin was found. The pair VDS row guards the bootstrap and is
read in thermal voltages at each corner's temperature. Leakage and charge are project rows of
the sixteen-channel bus (see Leakage and charge). The last row compares the model of offset
against code with the transistors (see Model). The stretch noise row holds the total, which
includes the 10 kohm source's own thermal noise (40.8 uV at tt). The buffer's figure is the
same .noise run with that resistor made noiseless. The noise is an estimate from .noise,
because ngspice's devices are silent in transient.

The bandwidth fell from 14.6 to 12.5 MHz at fs_hot against the eight-channel bus of the first
release, because the input now also sees a bank switch and 0.2 pF of wire on each bank bus. The
input pole (10 kohm, channel and bank switch, bus and the pair's gate) stays above 30 MHz.

Before trim, the offset at code 16 over the 20 seeds at tt has a mean of +0.04 mV and a sigma
of 2.33 mV (-4.74 to +4.86 mV), read from the trim bench's readings at the code nearest 16 and
the seed's own step. The crossings that the four corners leave out are in ``doc/crossings.rst``.

.. image:: plots/pad_error.png

.. image:: plots/loop_gain.png

.. image:: plots/settling.png

Pins
----

These are the pins of the transistor circuit (``babt_top``). The sequencer is routed on its own
and drives the logic pins through kit cells on vccd.

==========================  ============  ==================================================
Pin                         Domain        Function
==========================  ============  ==================================================
ch0 to ch7                  analog        node inputs, bank A
ch8 to ch15                 analog        node inputs, bank B
pad                         analog        buffered output, high impedance in power-down
ibias                       analog        10 uA reference current, sunk
ch_en_n0 to ch_en_n15       vccd          channel enables, active low
bank_en_n0, bank_en_n1      vccd          bank switch enables (A, B), active low
oe_n                        vccd          output switch enable, active low
pd                          vccd          power-down, active high
boost                       vccd          bias filter bypass after power-up, active high
trim0 to trim4              vccd          trim code, from the trim register
vdd, vss                    supply        analog supply
vccd                        supply        logic supply of the shifters
==========================  ============  ==================================================

The enables enter active low because every level shifter drives its q output high while
vccd is absent. With VDD up and vccd down, pd is therefore high, every channel, both bank
switches and the output switch are open, and the pad is released. The power-off bench shows
this at every corner with VDD raised before vccd and with vccd removed while the bus is active.

Sequencer
---------

``rtl/babt_seq.sv`` runs at 50 MHz and resets to power-down with the pad released. sel[3]
picks the bank (0 for bank A, channels 0 to 7).

==============================  ==========================================================
Event                           Sequence
==============================  ==========================================================
en rises                        channel and its bank switch close, then pd falls and oe
                                rises in the same cycle, and boost rises for 10 cycles
sel changes within a bank       old channel opens, two cycles (40 ns) with none, new
                                channel closes; the bank switch stays closed
sel changes to the other bank   old channel and bank switch open together, two cycles
                                with neither, new bank switch and channel close together
en falls                        pd rises and oe falls, the channel and its bank switch
                                open one cycle later
ready                           rises 250 cycles (5 us) after power-up
==============================  ==========================================================

At most one of the sixteen channels is closed, a channel closes only with its own bank switch,
and the two bank switches are never closed together. pd and oe always move together. With oe
low and the amplifier powered, the loop would be open and the output would sit at a rail.

The self-checking testbench (``rtl/tb_babt_seq.sv``, Icarus) runs 60,000 random cycles and the
directed cases of the fuse read path and of reset in every state against a reference model,
on three parameter sets, and reports 0 failures. No output is unknown after reset. The same
design drives the transistor circuit through d_cosim in the function, settling, start-up,
supply, power-off and charge benches.

The buffer reaches 1 mV of its final value 0.24 to 0.42 us after en is taken (start-up row,
0.3 V channel, the slowest case), so ``ready`` at 5 us leaves a margin of more than ten. A
channel switch settles within 192 ns at worst, well inside the first read after the dead
time. The ready count runs on from power-up through channel switches, so ``ready`` falls only
for the dead time of a switch and rises again as the new channel closes. The tester therefore
waits out the settling time itself after each switch.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd by ``flow/run.sh``
(``make flow``), which is also the ``flow`` bench. The routed block is timed again one
corner at a time with a 5 % derate and the routed parasitics.

===================================  ==============================  ======================
Figure                               Value                           Corner
===================================  ==============================  ======================
Worst setup slack                    10.84 ns                        ss, -40 C, 1.60 V
Worst hold slack                     0.122 ns                        ff, 100 C, 1.95 V
Routing and antenna violations       0
Die                                  98.39 x 98.39 um
Cells after routing                  310 logic cells, 54 flip-flops
===================================  ==============================  ======================

Inputs and outputs each have a fifth of the period (4 ns) outside the block, counted from
the mean clock arrival at the registers. fuse_valid is timed like the other inputs, which its
first synchroniser flop meets with room to spare.

Fuse read path
--------------

The kit has no fuse device, so the fuses are the die's own and the sequencer reads their word.
fuse_word[4:0] is the trim code and fuse_word[5] a parity bit that makes the number of ones in
the whole word odd, so a blank word (all zeros) and a word of all ones are both refused.

==================  ===========================================================================
Signal              Behaviour
==================  ===========================================================================
trim[4:0]           16 from reset; the fuse code once a good word is read, or trim_code on trim_load
trim_valid          low from reset until a good fuse word is read or trim_load is seen
fuse_error          set when the word read fails its parity; trim stays at 16
trim_override       set by trim_load; fuse_valid is then ignored until reset
==================  ===========================================================================

fuse_valid is a level from the die's fuse controller and can rise at any time after reset, or
never. It passes two flops, and the word is read on the clock after the synchronised level is
seen high, so a word whose bits settle a little after fuse_valid rises is read settled. The
word is read once a reset. trim_load is a one-cycle pulse in the clock's domain. It writes
trim_code at any time, also in the cycle of a fuse read, and the tester's trim search uses it
before the fuses are blown. A tester or the die's firmware can tell a read at mid-code from a
trimmed one by trim_valid.

Power-down and power-off
------------------------

In power-down (pd high) both stages and the bias are cut off by their pfet_01v8 headers, every
channel, both bank switches and the output switch are open, and VDD draws 0.028 uA at ff_hot
and 125 C. The pad is then released: the function bench forces 0.3 V and 0.75 V on it through
10 kohm after reset and after each power-down, and it must follow within 10 mV (1 uA of
leakage).

While vccd is absent every level shifter drives its q output high, so pd is high in the VDD
domain and every enable, taken active low from q_b, is off. The power-off bench raises VDD
before vccd, then removes vccd while the bus is active, and then brings vccd back and takes VDD
to 0 V with every node live and the logic asking for channel 3. It checks pd, every enable, oe,
the pad's release in all three phases, the VDD current, one active read, and the current drawn
from each node with VDD absent (twelve checks, all passed at every corner).

Supply order
------------

The bus needs no order of VDD, vccd and the live nodes. Every channel, bank and output switch
is an nfet_01v8_lvt alone, with its body on vss. With VDD at 0 V every shifter output is at 0 V,
so every switch's gate is at 0 V while its source and drain sit at 0 V or above. No switch
conducts and no junction is forward-biased. A pfet beside each switch would have its gate and
n-well at 0 V, so a node at 0.75 V would forward-bias its drain junction, turn it on and join
the nodes through the mux, and the output switch's pfet would tie the pad to the buffer.

With VDD absent, vccd up and the nodes at 0.3 and 0.75 V, the power-off bench reads these
currents (``signoff sim signoff/babt.toml poweroff`` at commit 826c707, every corner):

===========================================  ==========  ==========  ==========  ==========
Current into the IP                          tt          ss_cold     ff_hot      fs_hot
===========================================  ==========  ==========  ==========  ==========
Worst node, any of 16                        0.019 nA    0.011 nA    0.058 nA    0.039 nA
Pad forced to 0.3 V through 10 kohm          2.7 nA      1.4 nA      29.8 nA     1.6 nA
Pad forced to 0.75 V through 10 kohm         5.1 nA      3.1 nA      326 nA      29.4 nA
===========================================  ==========  ==========  ==========  ==========

The pad's current at ff_hot is the subthreshold current of the 120 um output switch at VGS of
0 V, with the buffer's output at 0 V. It moves a pad driven through 10 kohm by 3.3 mV. rst_n
must be held low while vccd ramps, as for any logic, so that no flop starts with two channels
or two banks enabled.

Leakage and charge
------------------

The bus of the bank not selected floats between its own nodes and is pulled towards vss by its
junctions at 125 C, so its open switches keep VGS at 0 V or below. The leakage bench reads
channel 3 (bank A) and channel 11 (bank B) at 0.3 V with the other fifteen nodes at 0.75 V, and
at 0.75 V with the others at 0.3 V, each against the same read with every node equal. The
largest shift is 0.77 uV at ff_hot and 0.39 uV at fs_hot, and a few nanovolts at tt and ss_cold.

Each node supplies charge when it is connected, to bring the bank bus (0.2 pF of wire and eight
drains), the buffer's input and the pair's gate to its own level. The charge bench integrates
the node's source current over the microsecond after each event, with the nodes visited at
0.3 and 0.75 V so that every bus swings over the whole range.

=========================================================  ========  ========  ========  ========
Event, node                                                tt        ss_cold   ff_hot    fs_hot
=========================================================  ========  ========  ========  ========
Enable on a bank B node, 0.3 V, first after reset          +33 fC    +206 fC   +27 fC    +86 fC
Change to a bank A node, 0.75 V, bus A never used          +177 fC   +262 fC   +167 fC   +190 fC
Change within bank A to 0.3 V, new node                    -135 fC   -136 fC   -134 fC   -139 fC
Change to bank B, 0.75 V, bus B last at 0.3 V              +131 fC   +132 fC   +132 fC   +137 fC
Old node at each change, largest                           +2.3 fC   +2.3 fC   +2.5 fC   +2.6 fC
Disable, node at 0.75 V                                    +13 fC    +6 fC     +17 fC    +7 fC
Enable again on the bank B node, 0.3 V, bus B at 0.75 V    -146 fC   -140 fC   -149 fC   -143 fC
=========================================================  ========  ========  ========  ========

A positive charge leaves the node. The largest is 262 fC, under the 1 pC that the project's
charge row allows, and an integrator can size a node's own capacitance from these figures. A
bus that has not been connected since power-up can sit well away from its nodes, which gives
the largest figures, at ss_cold.

Bias at power-up
----------------

In power-down vbp falls to 0 V with ibias, so at power-up every pfet that it drives starts
fully on. For ten cycles (200 ns) after pd falls, the sequencer's boost shorts the bias filter
resistor, so the reference diode drives vbp's 13 pF of gates directly. The supply bench prints
the peak VDD current in the first microsecond after enable, the charge drawn in that
microsecond above the active current, and the time for vbp to come within 5 mV of its final
value. The first release's figures come from its netlists at commit 40e27ae with the same
peak measure, the others from ``signoff sim signoff/babt.toml supply`` at every corner.

=====================================================  ==========  ==========  ==========  ==========
Figure                                                 tt          ss_cold     ff_hot      fs_hot
=====================================================  ==========  ==========  ==========  ==========
Peak VDD current, first release                        2.09 mA     2.74 mA     2.63 mA     1.41 mA
Peak VDD current, no bypass                            1.70 mA     0.78 mA     2.65 mA     1.42 mA
Peak VDD current, 200 ns bypass                        1.72 mA     0.80 mA     2.65 mA     1.43 mA
Charge above active current, no bypass                 0.139 nC    0.024 nC    0.243 nC    0.143 nC
Charge above active current, 200 ns bypass             0.046 nC    0.001 nC    0.099 nC    0.069 nC
vbp within 5 mV, no bypass                             538 ns      345 ns      592 ns      628 ns
vbp within 5 mV, 200 ns bypass                         227 ns      156 ns      351 ns      413 ns
=====================================================  ==========  ==========  ==========  ==========

The peak comes a few nanoseconds after pd falls, while vbp is still near 0 V, so no bypass can
lower it. We have not separated the causes of the first release's higher peaks at tt and
ss_cold. The pfets of its output and channel switches, which this release removed, are the
largest change at that edge. The bypass halves the
charge of the surge and the settling time of vbp, but vbp does not settle in tens of
nanoseconds: after the bypass the approach is set by the 10 uA reference diode's own gm into
13 pF, not by the 12 kohm resistor. No row depends on it, and start-up is 0.42 us at worst.

Trim procedure
--------------

The tester holds one channel at 0.6 V, with the bus active, and reads the pad at the trim
codes that ``babt.trim`` asks for, loading each code with trim_load. The procedure reads codes
0 and 31, bisects towards the code whose reading is nearest 0.6 V, and reads that code's two
neighbours. It reads at most eight codes for 32, within a bound of ten. It returns the code to
fuse and the six-bit fuse word (the code with its odd-parity bit), and it accepts either trim
polarity.

The procedure refuses the readings, with an error and no code, when a reading is missing,
not a number or outside 0 to 1.98 V, when the response is not monotonic, or when 0.6 V lies
outside the range that codes 0 and 31 span. A tester log is a CSV file of ``code,volts``
lines in any order::

    python3 -m babt.trim tester_log.csv

which prints, for example, ``code = 9`` and ``fuse_word = 0b101001``.

One DAC step is 0.61 to 0.64 mV at the pad at tt (0.58 to 0.68 mV over the corners). For
seed 1 at tt, codes 0 and 31 read -9.92 and +9.47 mV from 0.6 V, and code 16 is chosen with
0.04 mV left. Over the 20 seeds at every corner the chosen codes lie between 8 and 24, so
every seed is reached with at least seven steps to spare at each end. The code is chosen at
25 C and 1.8 V and held over the corners, so drift of the correction with temperature and
supply is part of the offset row.

Model
-----

``babt/model.py`` predicts offset against trim code, gain error and noise from block runs of
the bias and core at each corner (``babt/modelbench.py``, the ``model`` bench). The block runs
hold ia, ib and out with sources at the core's own operating point and take, by central
differences, the core's conductances between those nodes and from the input, at seven input
levels from 0.3 to 0.75 V. Toggling each trim bit at code 16 gives the size of its current.
The model then solves the three nodal equations for the output. A set bit is taken to steer
its current from ib into ia, as designed, so offset(code) is the block's offset at code 16
plus the sum of each changed bit's step. The gain error is the RMS of the closed-loop gain's
error over the input range by the trapezoidal rule, and the noise sums each device group's
white and flicker density from the block's .noise at 1 kHz over 100 Hz to 10 MHz, with 4kTR
for the 10 kohm source.

The same bench reads the pad at all 32 codes with 0.6 V on channel 3 in the whole signal
path, at the corner's supply and temperature, and runs the gain-error ramp and .noise on the
whole path.

=================================  ==========  ==========  ==========  ==========
Figure                             tt          ss_cold     ff_hot      fs_hot
=================================  ==========  ==========  ==========  ==========
Worst offset difference            0.015 mV    0.012 mV    0.029 mV    0.023 mV
Step, model                        0.622 mV    0.521 mV    0.721 mV    0.678 mV
Step, transistors                  0.622 mV    0.522 mV    0.721 mV    0.678 mV
Offset at code 16, block           +0.18 mV    -0.12 mV    +0.49 mV    +0.39 mV
Gain error, model                  0.148 %     0.138 %     0.186 %     0.215 %
Gain error, transistors            0.147 %     0.138 %     0.181 %     0.197 %
Noise, model                       63.1 uV     51.3 uV     78.3 uV     76.3 uV
Noise, transistors                 65.6 uV     53.4 uV     81.7 uV     80.9 uV
=================================  ==========  ==========  ==========  ==========

The transistor figures come from the extracted core in the whole path, without mismatch. The
model's block runs leave out the mux, the bank switch and the output switch, and its noise
reads 2.1 to 4.6 uV below the whole path's. With bit 4 handed to the core inverted (the
planted fault ``msb_polarity``) every code reads as the code 16 away, and the model, which
holds the design's direction, misses by 8.3 to 11.6 mV over the four corners (the fault check
of the CI run at commit f430f94).

.. image:: plots/offset_code.png

Trimmed offset of many dies
---------------------------

Records too long for CI go through the model. ``make yield`` (4 min 27 s on 8 cores, at commit
826c707) runs the model bench at the four corners and 20 mismatch samples of the trim bench at
tt, then draws 1,000 dies with seed 1: an input-referred mismatch of 2.25 mV RMS and a DAC
unit spread of 6.95 %, both taken from those samples. Each die is trimmed by the tester's
procedure on the tt model and its code is held over the corners. ``doc/yield.rst`` holds the
table.

==========  ==========  ===================  ==========  ===========
Corner      Mean        99th percentile      Worst       Over 3 mV
==========  ==========  ===================  ==========  ===========
tt          0.163 mV    0.395 mV             0.559 mV    0
ss_cold     0.377 mV    1.190 mV             1.733 mV    0
ff_hot      0.437 mV    1.281 mV             1.447 mV    0
fs_hot      0.306 mV    0.862 mV             0.990 mV    0
==========  ==========  ===================  ==========  ===========

The procedure refused 2 of the 1,000 dies, because their readings were not monotonic in code,
and the table holds the 998 that it trimmed. A unit spread of 6.95 % lets bit 4 (16 units) fall
below the 15 units of the four bits under it on a few dies in a thousand, and a die whose pad
steps backwards between two codes that the procedure reads is refused rather than trimmed.
The first release's run estimated the unit spread at 4.76 % from its own 20 samples and refused
none. The estimate comes from the spread of the full-scale step over 20 samples, so it is
coarse. The model keeps a die's mismatch in volts equal at every corner, and no transistor run
has tested that assumption. The 20 transistor samples of the offset row give 0.82 mV at worst.

Area
----

The drawn core (buffer and trim DAC) is 32,904 um2, 178 by 185 um, from
``signoff run signoff/babt_core.toml`` (``babt_core.area_um2``). Its three MIM capacitors
(two bypass capacitors of 64 by 64 um and the Miller capacitor of 50 by 50 um) take a third
of it. The bias, both mux banks, the bank switch, the output switch and the 26 level shifters
are not drawn yet. Their schematics hold about 860 um2 of gates, resistors and the bias block's
MIM capacitor (820 um2 by the same count for the first release), and at the core's ratio of
drawn area to device area (2.3) they would add about 2,000 um2. This is an estimate and not a
drawn figure, and a low one, because small devices need more room each for taps and wiring,
and the two bank buses run from their nodes to the bank switch. The routed sequencer is
9,680 um2 (98.39 by 98.39 um) from the flow bench. The bus then takes about 44,600 um2 in all,
of which 42,600 um2 is drawn or routed.

.. image:: plots/babt_core_layout.png
