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

Every figure in this datasheet comes from the clean-clone CI run at commit fc8b484 (``signoff
run`` on each configuration in ``signoff/``) unless another run is named. In
``signoff/babt.toml`` every block (core, bias, both mux banks, bank switch, output switch and
the 26 shifters) and the benches' kit logic cells are simulated from their extracted layouts.
The wires that join the blocks in the macro are left out there, and the macro's own
configuration simulates them (see Layout). Every extraction carries wire capacitance only, not
wire resistance.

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
Offset after trim, 20 seeds        <= 3 mV      0.340 mV    0.465 mV    0.791 mV    0.745 mV
Settling to 1 mV after a switch    <= 500 ns    172.7 ns    154.9 ns    187.2 ns    211.6 ns
Gain error, 0.3 to 0.75 V          <= 1.0 %     0.139 %     0.133 %     0.173 %     0.216 %
-3 dB bandwidth, 12 pF             >= 10 MHz    17.6 MHz    19.3 MHz    16.3 MHz    12.6 MHz
Phase margin, 2 to 15 pF           >= 55 deg    68.5 deg    73.5 deg    59.5 deg    68.7 deg
PSRR at 10 kHz                     >= 50 dB     77.4 dB     69.2 dB     82.1 dB     72.7 dB
Start-up, 0.3 V channel            <= 5 us      1.154 us    1.205 us    0.956 us    1.529 us
Noise, 100 Hz to 10 MHz, total     <= 200 uV    67.2 uV     56.0 uV     82.3 uV     82.7 uV
Noise, buffer alone                             53.5 uV     42.8 uV     67.6 uV     67.8 uV
VDD current, active                <= 0.8 mA    0.343 mA
VDD current, power-down            <= 2 uA                              0.020 uA
Function on bank A                 10 of 10     10          10          10          10
Reads on bank B, fused code        8 of 8       8           8           8           8
Power-off behaviour                12 of 12     12          12          12          12
Phase margin at 1.62 V, 15 pF      >= 55 deg                            58.4 deg
Pair VDS, 0.3 and 0.75 V           >= 3 kT/q    5.44        7.08        4.11        4.94
Leakage of the open switches       <= 100 uV    0.001 uV    0.000 uV    0.409 uV    0.212 uV
Peak charge, worst event           <= 500 fC    135 fC      177 fC      140 fC      150 fC
Model against transistors          <= 1 mV      0.015 mV    0.015 mV    0.026 mV    0.021 mV
=================================  ===========  ==========  ==========  ==========  ==========

Each figure is the worst over the row's inputs and loads at that corner. Start-up is timed from
an enable out of a settled power-down, because the bench starts from the power-down's operating
point with the supplies already up. Function counts eight channel reads on bank A and two pad
releases of the whole circuit under the sequencer. The same run reads eight channels on bank B,
entered from and left to bank A, after the trim code has come in through the fuse word, and a
bank B read counts only while the trim bits hold the fused code with trim_valid high. The
power-off row counts twelve checks of the power-off bench (see Power-down and power-off below).
The phase margin at 1.62 V is a project row at ff_hot, the crossing where the least margin was
found. The pair VDS row guards the bootstrap and is read in thermal voltages at each corner's
temperature. Leakage and charge are project rows of the sixteen-channel bus (see Leakage and
charge). The last row compares the model of offset against code with the transistors (see
Model). The stretch noise row holds the total, which includes the 10 kohm source's own thermal
noise (40.8 uV at tt). The buffer's figure is the same .noise run with that resistor made
noiseless. The noise is an estimate from .noise, because ngspice's devices are silent in
transient.

The bank buses are drawn now. Each runs along its mux row and straight into the bank switch,
with about 12 fF of wire (9 fF in the row and 3 fF in the bank switch) where the schematics
assumed 0.2 pF, so the input pole (10 kohm, channel and bank switch, bus and the pair's gate)
rises well above 30 MHz. The bandwidth at fs_hot is 12.6 MHz against 12.5 MHz on the
schematic blocks, because the wider bias header also lowered the tail current (see the design
failures).

Before trim, the offset at code 16 over the 20 seeds at tt has a mean of +0.40 mV and a sigma
of 1.48 mV (-1.75 to +4.53 mV), read from the trim bench's readings at the code nearest 16 and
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
boost                       vccd          bias start after power-up, active high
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
en rises                        the channel and its bank switch close on the edge that
                                takes en, with pd still high. One cycle (20 ns) later pd
                                falls, oe rises and boost rises for 50 cycles (1 us)
sel changes within a bank       old channel opens, two cycles (40 ns) with none, new
                                channel closes. The bank switch stays closed
sel changes to the other bank   old channel and bank switch open together, two cycles
                                with neither, new bank switch and channel close together
en falls                        pd rises and oe falls, the channel and its bank switch
                                open one cycle later
rst_n low                       every switch opens at once and pd rises. The first channel
                                and bank switch after the release close on the third
                                rising edge (GAP_CYCLES + 1), at least 40 ns later
ready                           rises 250 cycles (5 us) after power-up
==============================  ==========================================================

At most one of the sixteen channels is closed, a channel closes only with its own bank switch,
and the two bank switches are never closed together. pd and oe always move together. With oe
low and the amplifier powered, the loop would be open and the output would sit at a rail.

The channel stays closed with pd high for one cycle at each rise and fall of en. This is the
chosen order of power and switches, so that the node meets the buffer's input before the
amplifier starts and the pad is released before the node is let go. At every other time with
pd high, every channel and both bank switches are open. Break-before-make (40 ns with no channel
and no bank switch closed) also holds across a reset, because reset loads the dead-time counter.

The self-checking testbench (``rtl/tb_babt_seq.sv``, Icarus) runs 60,000 random cycles and the
directed cases against a reference model, on three parameter sets, and reports 0 failures. It
times every dead time in nanoseconds. It resets the sequencer in each of its states and during
boost with en already on the other bank (48 cases), and it drives fuse_valid glitches of one to
three clocks and fuse words that change while fuse_valid is high. No output is unknown after
reset. The same design drives the transistor circuit through d_cosim in the function,
settling, start-up, supply, power-off and charge benches.

The buffer reaches 1 mV of its final value 0.96 to 1.53 us after en is taken from a settled
power-down (start-up row, 0.3 V channel, the slowest case). The first enable soon after
power-on is slower, because the tail and the replica float in power-down with charge left by
the supply ramp. It still settles before ``ready``. The soft power-up made start-up slower
(0.24 to 0.42 us before), because vbp now falls from VDD on the 10 uA sink. A channel switch
settles within 212 ns at worst, well inside the first read after the dead time. The ready count
runs on from power-up through channel switches, so ``ready`` falls only for the dead time of a
switch and rises again as the new channel closes. The tester therefore waits out the settling
time itself after each switch.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd by ``flow/run.sh``
(``make flow``), which is also the ``flow`` bench. The routed block is timed again one
corner at a time with a 5 % derate and the routed parasitics.

===================================  ==============================  ======================
Figure                               Value                           Corner
===================================  ==============================  ======================
Worst setup slack                    11.25 ns                        ss, -40 C, 1.60 V
Worst hold slack                     0.140 ns                        ff, 100 C, 1.95 V
Routing and antenna violations       0
Die                                  100.74 x 100.74 um
Cells after routing                  321 logic cells, 58 flip-flops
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
fuse_valid          level from the die's fuse controller, through two synchroniser flops
fuse_word[5:0]      taken on edge 6 with no synchroniser, so it must be settled within 80 ns of
                    the rise of fuse_valid and held while fuse_valid is high
trim[4:0]           16 from reset, then the fuse code once a good word is read, or trim_code on
                    trim_load
trim_valid          low from reset until a good fuse word is read or trim_load is seen
fuse_error          set on edge 6 when the word fails its parity, with trim left at 16. It stays
                    high until reset, also after a trim_load
trim_override       set by trim_load, so trim came from trim_code. fuse_valid is then ignored
                    until reset
==================  ===========================================================================

fuse_valid can rise at any time after reset, or never, and it must be a level. Edges are
counted from the first that samples fuse_valid high (edge 1). Edges 1 and 2 are the
synchroniser, and the word is taken on edge 6, the fourth edge in a row that sees the
synchronised level high, 100 to 120 ns after fuse_valid rises. A pulse seen at one to three
edges reads nothing, and a low edge starts the count again. The word is read once a reset.

trim_load is a one-cycle pulse in the clock's domain. It writes trim_code at any time, and it
wins in the cycle of a fuse read. The tester's trim search uses it before the fuses are blown.
A trim_load after a refused word leaves fuse_error high as the record of the failed read, with
trim_override high and trim at the loaded code. A tester or the die's firmware can tell a read
at mid-code from a trimmed one by trim_valid.

Power-down and power-off
------------------------

In power-down (pd high) both stages and the bias are cut off by their pfet_01v8 headers, every
channel, both bank switches and the output switch are open, and VDD draws 0.017 uA at ff_hot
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
currents:

===========================================  ==========  ==========  ==========  ==========
Current into the IP                          tt          ss_cold     ff_hot      fs_hot
===========================================  ==========  ==========  ==========  ==========
Worst node, any of 16                        0.019 nA    0.012 nA    0.058 nA    0.039 nA
Pad forced to 0.3 V through 10 kohm          -9.2 nA     -2.0 nA     35.1 nA     2.0 nA
Pad forced to 0.75 V through 10 kohm         8.1 nA      2.9 nA      363 nA      33.3 nA
===========================================  ==========  ==========  ==========  ==========

The pad's current at ff_hot is the subthreshold current of the 120 um output switch at VGS of
0 V, with the buffer's output at 0 V. It moves a pad driven through 10 kohm by 3.6 mV. At tt
and ss_cold the pad held at 0.3 V now sources a few nanoamperes (2.7 and 1.4 nA into the IP at
commit 826c707), which we have not traced. The figure is printed and not judged. rst_n must be
held low while vccd ramps, as for any logic, so that no flop starts with two channels or two
banks enabled.

Switch type
-----------

The specification names a low-threshold transmission-gate multiplexer. Every signal switch here
(sixteen channel switches, two bank switches and the output switch) is an nfet_01v8_lvt alone,
because of the supply order above. With VDD absent while vccd and the nodes are live, a pfet
beside each nfet would have its gate and n-well at 0 V, so a node at 0.75 V would forward-bias
its drain junction, turn the pfet on and join the nodes through the multiplexer.

We compared both types in one run. A scratch copy put the first release's transmission gates
back (nfet 4/0.15 with pfet 4/0.35 a channel, 100/0.15 with 100/0.35 at the output) and added a
pfet 8/0.35 beside each bank nfet, at commit e805e3c on the branch tg-compare. The present
switches (5/0.15, 8/0.15 and 120/0.15) ran at commit 86854f1, before the soft power-up. Each copy
ran ``python3 -m babt.headroom --corners ss_cold,fs_cold`` (fs_cold is fs, -40 C, 1.62 V, from
the crossings table), and ``signoff sim signoff/babt.toml ac --corner fs_hot``, ``charge`` and
``poweroff`` at every corner, with the core extracted and the switches as schematics.

=============================================  ==================  ==================
Figure                                         Transmission gate   nfet_01v8_lvt alone
=============================================  ==================  ==================
Channel R_on at 0.75 V, ss_cold                1,453 ohm           1,116 ohm
Channel R_on at 0.75 V, fs, -40 C, 1.62 V      1,243 ohm           1,246 ohm
Bank switch R_on at 0.75 V, ss_cold            710 ohm             739 ohm
Output switch R_on at 0.75 V, ss_cold          48.2 ohm            41.3 ohm
Bandwidth at fs_hot, 0.3 V                     12.3 MHz            12.5 MHz
Peak charge, change within a bank, worst       -200 fC             -187 fC
Peak charge, change across banks, worst        +276 fC             +325 fC
Current from a node with VDD absent, worst     15.9 uA             0.058 nA
Current from the pad with VDD absent, worst    32.9 uA             326 nA
Power-off checks                               10 of 12            12 of 12
=============================================  ==================  ==================

The channel and bank R_on are 1/gds from the headroom table and read a little low for both
types. The nfets of the first release were narrower (4 against 5 um a channel), which accounts
for part of the difference at ss_cold. The transmission gates take far less charge on a change
across banks at tt and ss_cold (57 and 71 fC against 244 and 325 fC), which we did not probe
further. With VDD absent they draw microamperes from every live node, which is why they were
removed.

Leakage and charge
------------------

The bus of the bank not selected floats between its own nodes and is pulled towards vss by its
junctions at 125 C, so its open switches keep VGS at 0 V or below. The leakage bench reads
channel 3 (bank A) and channel 11 (bank B) at 0.3 V with the other fifteen nodes at 0.75 V, and
at 0.75 V with the others at 0.3 V, each against the same read with every node equal. The
largest shift is 0.41 uV at ff_hot and 0.21 uV at fs_hot, and a few nanovolts at tt and ss_cold.

Each node supplies charge when it is connected, to bring the bank bus (about 12 fF of drawn
wire and eight drains), the buffer's input and the pair's gate to its own level, and it must not
be kicked by
the buffer's power-up. The charge bench visits nodes at 0.3 and 0.75 V so that every bus swings
over the whole range. For each event it integrates the node's source current from the event's
start, and prints the peak of that running charge over the next microsecond, the net at its
end, and the largest excursion of the node's pin, on the bus side of its 10 kohm. An integrator
sizes a node's own capacitance from the peak. The project's charge row judges the peak at every
corner against 500 fC.

The table gives peak / net in fC, from the CI run at commit fc8b484. A positive charge leaves the node.

========================================================  ==============  ==============  ==============  ==============
Event, node                                               tt              ss_cold         ff_hot          fs_hot
========================================================  ==============  ==============  ==============  ==============
Enable on a bank B node, 0.3 V, first after power-on      -114 / -108     -177 / -118     -85 / -71       +59 / -55
Change to bank A, 0.75 V, bus A never connected           +133 / +41      +135 / +49      +136 / +37      +150 / +79
Old node at the change across banks                       +3 / +3         +3 / +3         +4 / +4         +3 / +3
Change within bank A to 0.3 V, bus A at 0.75 V            -111 / -49      -105 / -50      -118 / -48      -119 / -53
Old node at the change within bank A                      +3 / +3         +3 / +3         +3 / +3         +3 / +3
Change to bank B, 0.75 V, bus B last at 0.3 V             +135 / +43      +130 / +44      +140 / +42      +136 / +48
Old node at the change back to bank B                     +3 / +3         +3 / +3         +4 / +4         +3 / +3
Disable, node at 0.75 V                                   +53 / +53       +36 / +36       +69 / +69       +61 / +61
Enable on the bank B node, 0.3 V, 1 us after a disable    -94 / -94       -84 / -80       -106 / -106     -103 / -103
Enable on the same node 60 ns after a disable             +72 / -47       +70 / -32       -48 / -48       +41 / -35
========================================================  ==============  ==============  ==============  ==============

The pin's largest excursion from its source in the same run:

========================================================  ==============  ==============  ==============  ==============
Event, node                                               tt              ss_cold         ff_hot          fs_hot
========================================================  ==============  ==============  ==============  ==============
Enable on a bank B node, 0.3 V, first after power-on      +92 mV          -82 mV          +90 mV          -115 mV
Change to bank A, 0.75 V, bus A never connected           -438 mV         -431 mV         -437 mV         -401 mV
Old node at the change across banks                       -79 mV          -55 mV          -109 mV         -65 mV
Change within bank A to 0.3 V, bus A at 0.75 V            +383 mV         +358 mV         +383 mV         +360 mV
Old node at the change within bank A                      -63 mV          -34 mV          -87 mV          -47 mV
Change to bank B, 0.75 V, bus B last at 0.3 V             -444 mV         -424 mV         -447 mV         -406 mV
Old node at the change back to bank B                     -79 mV          -55 mV          -109 mV         -67 mV
Disable, node at 0.75 V                                   -78 mV          -44 mV          -110 mV         -66 mV
Enable on the bank B node, 0.3 V, 1 us after a disable    +285 mV         +265 mV         +274 mV         +255 mV
Enable on the same node 60 ns after a disable             -96 mV          -99 mV          +90 mV          -80 mV
========================================================  ==============  ==============  ==============  ==============

Before the soft power-up the row judged the net charge, which hid a kick at every enable.
The same bench with the peak measures, run on commit 86854f1 at every corner with
``signoff sim signoff/babt.toml charge``, gave these figures (peak / net in fC). Its first
enable came 0.9 us after reset rather than after power-on, and it had no enable soon after a
disable.

========================================================  ==============  ==============  ==============  ==============
Event, node                                               tt              ss_cold         ff_hot          fs_hot
========================================================  ==============  ==============  ==============  ==============
Enable on a bank B node, 0.3 V, first after reset         -554 / +34      +292 / +206     -717 / +27      -453 / +86
Change to bank A, 0.75 V, bus A never connected           +243 / +177     +325 / +262     +240 / +168     +258 / +190
Old node at the change across banks                       +2 / +2         +2 / +2         +2 / +2         +2 / +2
Change within bank A to 0.3 V, bus A at 0.75 V            -178 / -135     -169 / -137     -187 / -134     -185 / -139
Old node at the change within bank A                      +2 / +2         +2 / +2         +3 / +3         +3 / +3
Change to bank B, 0.75 V, bus B last at 0.3 V             +197 / +132     +192 / +132     +205 / +132     +206 / +138
Old node at the change back to bank B                     +2 / +2         +2 / +2         +2 / +2         +2 / +2
Disable, node at 0.75 V                                   +13 / +13       +6 / +6         +17 / +17       +7 / +7
Enable on the bank B node, 0.3 V, 1 us after a disable    -746 / -146     -488 / -140     -911 / -149     -710 / -143
========================================================  ==============  ==============  ==============  ==============

The largest peak is now 177 fC at ss_cold, enable on a bank b node, 0.3 v, first after power-on.
The drawn bank buses carry far less wire than the schematics assumed, so every change moves less
charge than in the release before (269 fC at worst). No enable peaks above 177 fC. The disable
gives 36 to 69 fC. The channel stays closed for one cycle while the bias parks, and we have
not measured which part of that cycle moves the charge. The pin of a node that has been
switched to a bus at the other end of the range swings by up to 0.45 V behind its 10 kohm,
because the bus's charge is shared through it. A node that must not move by that much needs
its own capacitance, sized from the peak.

Bias at power-up
----------------

In power-down vbp is parked at VDD, so every pfet that it drives starts off and turns on only as
vbp falls. The reference side is cut from vbp meanwhile, because the die's 10 uA sink would
otherwise draw its current from the park. When pd falls, vbp falls on the sink at about 2 V/us
and the tail, the level-shift sources and the output stage come on gradually. For 50 cycles
(1 us) the sequencer's boost shorts the bias filter resistor and feeds a few microamperes into
vbn, so the replica sink and the cascodes are on before the tail conducts. The sink also empties
the ibias line in power-down. The cut's gates follow pd through about 30 ns of RC, so the
reference diode refills the line before vbp meets it. The benches run with 10 pF of line on
ibias. A longer line should be checked with the charge bench before it is used.

The supply bench prints the peak VDD current in the first microsecond after enable, the charge
drawn in that microsecond above the active current, and the time for vbp to come within 5 mV of
its final value. The figures before the change come from ``signoff sim signoff/babt.toml
supply`` at every corner at commit 826c707, the others from the same command at commit
239207c.

=====================================================  ==========  ==========  ==========  ==========
Figure                                                 tt          ss_cold     ff_hot      fs_hot
=====================================================  ==========  ==========  ==========  ==========
Peak VDD current, vbp from 0 V                         1.72 mA     0.80 mA     2.65 mA     1.43 mA
Peak VDD current, soft power-up                        0.490 mA    0.382 mA    0.650 mA    0.360 mA
Charge above active current, vbp from 0 V              0.046 nC    0.001 nC    0.099 nC    0.069 nC
Charge above active current, soft power-up             -0.223 nC   -0.266 nC   -0.161 nC   -0.295 nC
vbp within 5 mV, vbp from 0 V                          227 ns      156 ns      351 ns      413 ns
vbp within 5 mV, soft power-up                         889 ns      967 ns      788 ns      1,738 ns
=====================================================  ==========  ==========  ==========  ==========

The peak used to come a few nanoseconds after pd fell, while vbp was still near 0 V. It now
comes as the bias settles, and the charge in the first microsecond is below that of the active
current, because the current ramps up. vbp takes longer to settle, since it falls from VDD on
the 10 uA sink, but the tester waits for ready at 5 us and start-up from a settled power-down
stays within 1.53 us (start-up row under Characteristics).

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

One DAC step is 0.61 to 0.64 mV at the pad at tt (0.59 to 0.68 mV over the corners). For
seed 1 at tt, codes 0 and 31 read -12.37 and +7.14 mV from 0.6 V, and code 20 is chosen with
0.22 mV left. Over the 20 seeds at every corner the chosen codes lie between 9 and 21, so
every seed is reached with at least 9 steps to spare at each end. The code is chosen at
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
Noise, transistors                 65.4 uV     53.3 uV     81.2 uV     80.4 uV
=================================  ==========  ==========  ==========  ==========

The transistor figures come from the extracted core in the whole path, without mismatch. The
model's block runs leave out the mux, the bank switch and the output switch, and its noise
reads 2.1 to 4.1 uV below the whole path's. With bit 4 handed to the core inverted (the
planted fault ``msb_polarity``) every code reads as the code 16 away, and the model, which
holds the design's direction, misses by 8.3 to 11.6 mV over the four corners (the fault check
of the closing run).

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

Layout
------

Every block is drawn by a gdstk script of its own in ``layout/``, sized from its netlist, and
signed off as a cell in a configuration of its own: zero DRC errors in KLayout and Magic, an
LVS match in netgen, and one row on a short bench of the block alone. The figures below come
from ``signoff run`` on each configuration in the CI run at commit fc8b484, on the extracted
layout.

==============  ================  ==========  ==========  ===============================  =================
Block           Size (um)         Area (um2)  Wiring      Row on the block alone           Worst, corner
==============  ================  ==========  ==========  ===============================  =================
babt_core       189.4 x 194.3     36,791      4,199 fF    offset, bandwidth, phase margin  see Characteristics
babt_bias       67.5 x 88.8       5,991       465 fF      bias current error <= 10 %       6.1 %, ff_hot
babt_mux8       10.6 x 12.5       132         23 fF       channel R_on, 0.75 V, <= 2 kohm  1,132 ohm, ss_cold
babt_bank       7.8 x 12.7        98          17 fF       bank R_on at 0.75 V <= 1 kohm    765 ohm, ss_cold
babt_outsw      6.8 x 14.8        100         31 fF       output R_on at 0.75 V <= 60 ohm  46.1 ohm, fs_hot
babt_lvlshift   10.9 x 21.1       230         55 fF       delay, vccd 1.62 V, VDD 1.98 V   8.31 ns, ss_cold
                                                          <= 10 ns
babt_top        324.9 x 259.7     84,364      7,043 fF    bandwidth >= 10 MHz              12.4 MHz, fs_hot
==============  ================  ==========  ==========  ===============================  =================

The core's mirror is drawn ABBA BAAB, eight fingers a side, with a dummy at each end, so its two
halves share one centroid. The bias block draws its pfet pair (xref, xp2) and its nfet pair (xn2,
xn3) each as one interdigitated row about a common centroid with end dummies. Each bank is one
row of eight channel switches with its bus along the row, so every channel sees the same bus.
The shifter is one cell, 26 times in a row, with every device on a diffusion of its own (see the
failure note on the trim bench's Newton steps).

The macro, ``babt_top``, is assembled by ``layout/babt_top.py``. The 26 shifters lie in one row
along the bottom edge, on the boundary between vccd and VDD. Above them a routing channel holds
one met2 lane for each net between a shifter and a block, with the vdd and vss straps along its
top. The blocks sit in one row above the channel: bank A's mux, the bank switch, bank B's mux
mirrored, the output switch, the bias and the core. Each bank bus runs along its mux row and
straight into the bank switch. Every joint is a straight wire. The buffer's feedback is taken
from the pad's wire just above the output switch, on the pad side of that switch.

=============================================  =========  ====================================
Pins                                           Metal      Edge
=============================================  =========  ====================================
ch_en_n0 to 15, bank_en_n0 and 1               met3       bottom, one under each shifter
oe_n, pd, boost, trim0 to 4                    met3       bottom, one under each shifter
ch0 to ch15, ibias, pad                        met3       top
vdd, vss, vccd                                 met2       left
=============================================  =========  ====================================

Magic writes the macro's LEF abstract (``build/layout/babt_top.lef``, every other shape an
obstruction), which passes signoff's lef check. ``rtl/babt_top.v`` is its pin view for the die's
netlist, with the power pins and the analog pins as wires, and CI compiles it with the sequencer
in ``rtl/babt_bus.sv``.

The blocks around the core take 12,421 um2 drawn, against the 4,500 um2 that the release
before estimated from their device area at the core's ratio. Small devices need more room
each for taps, buses and pins, and the bias block's two 450 um RC-delay resistors take about
a third of its 5,991 um2. The blocks take 49,212 um2 of the macro's 84,364 um2. The rest is
the routing channel, about 34 um high, and the room above the small blocks that the straight
pin wires leave. The wires between the blocks add about 860 fF to the blocks' own 6,186 fF. The rows of
``signoff/babt.toml`` simulate the blocks' extractions without those wires. The macro's own
configuration simulates its whole extraction in the bandwidth row, which reads 12.4 MHz at
fs_hot against 12.6 MHz on the blocks alone. The routed sequencer is 10,149 um2 (100.74 by
100.74 um) from the flow bench, so the bus takes about 94,500 um2 in all.

.. image:: plots/babt_top_layout.png

.. image:: plots/babt_core_layout.png
