BABT analog test bus
====================

BABT copies one of eight internal nodes of a SKY130 die to an analog pad for the production
tester. A transmission-gate multiplexer of nfet_01v8_lvt and pfet_01v8_lvt devices picks the
node, and a unity-gain buffer drives the pad through a series output switch. The feedback is
sensed on the pad side of the switch, so the switch sits inside the loop and its resistance
adds no error. The buffer's mirror and second stage have their gates a level shift above
their drains. Each shift is a weakly inverted nfet_01v8_lvt of the mirror's own type, so the
mirror drains sit near 4 kT/q at every corner, and the bootstrapped cascodes keep their
headroom down to 0.3 V of input. The residual offset is removed by a five-bit current DAC in
the buffer's mirror, trimmed once on the tester.

Every figure in this datasheet comes from the sign-off run ``signoff run signoff/babt.toml``
unless another run is named. In it the core (buffer and trim DAC) is simulated from its
extracted layout and the other blocks from their schematics.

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
=========================  ===============  ==========================================

Characteristics
---------------

The corners are tt, ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V,
125 C, res and cap low) and fs_hot (slow nfet, fast pfet, 1.62 V, 125 C, res and cap high).

=================================  ===========  ==========  ==========  ==========  ==========
Parameter                          Limit        tt          ss_cold     ff_hot      fs_hot
=================================  ===========  ==========  ==========  ==========  ==========
Offset after trim, 20 seeds        <= 3 mV      0.311 mV    0.719 mV    0.737 mV    0.659 mV
Settling to 1 mV, 0.45 V step      <= 500 ns    155 ns      137 ns      180 ns      191 ns
Gain error, 0.3 to 0.75 V          <= 1.0 %     0.147 %     0.138 %     0.181 %     0.197 %
-3 dB bandwidth, 12 pF             >= 10 MHz    20.9 MHz    36.6 MHz    17.8 MHz    14.6 MHz
Phase margin, 2 to 15 pF           >= 55 deg    70.2 deg    74.6 deg    60.9 deg    70.9 deg
PSRR at 10 kHz                     >= 50 dB     72.8 dB     64.4 dB     78.2 dB     69.4 dB
Start-up, 0.3 V channel            <= 5 us      0.27 us     0.24 us     0.31 us     0.38 us
Noise, 100 Hz to 10 MHz, total     <= 200 uV    65.1 uV     53.0 uV     81.0 uV     79.9 uV
Noise, buffer alone                             50.7 uV     38.8 uV     65.9 uV     64.5 uV
VDD current, active                <= 0.8 mA    0.396 mA
VDD current, power-down            <= 2 uA                              0.023 uA
Function under the sequencer       10 of 10     10          10          10          10
Power-off behaviour                10 of 10     10          10          10          10
Phase margin at 1.62 V, 15 pF      >= 55 deg                            60.3 deg
Pair VDS, 0.3 and 0.75 V           >= 3 kT/q    5.11        6.48        3.94        4.78
Model against transistors          <= 1 mV      0.015 mV    0.012 mV    0.023 mV    0.016 mV
=================================  ===========  ==========  ==========  ==========  ==========

Each figure is the worst over the row's inputs and loads at that corner. Function counts
eight channel reads and two pad releases of the whole circuit under the sequencer, and the
power-off row ten checks of the power-off bench (see Power-down and power-off below). The
phase margin at 1.62 V is a project row at ff_hot, the crossing where the least margin was
found. The pair VDS row guards the bootstrap and is read in thermal voltages at each corner's
temperature. The last row compares the model of offset against code with the transistors
(see Model). The stretch noise
row holds the total, which includes the 10 kohm source's own thermal noise (40.8 uV at tt).
The buffer's figure is the same .noise run with that resistor made noiseless. The noise is
an estimate from .noise, because ngspice's devices are silent in transient.

Before trim, the offset at code 16 over the 20 seeds at tt has a mean of -0.40 mV and a
sigma of 1.86 mV (-3.66 to +2.88 mV), read from the trim bench's readings at the codes
nearest 16. The same seeds on the schematic netlists (``signoff sim signoff/babt.toml trim
--schematic``) give a mean of +0.73 mV and a sigma of 2.61 mV. The extraction draws each
finger as a device of its own with its own mismatch, while the schematic's multi-finger
devices take one draw each, so the two spreads differ; the offset after trim is met on both
(0.95 mV at worst on the schematic). The crossings that the four corners leave out are in ``doc/crossings.rst``.

.. image:: plots/pad_error.png

.. image:: plots/loop_gain.png

.. image:: plots/settling.png

Pins
----

==========================  ============  ==================================================
Pin                         Domain        Function
==========================  ============  ==================================================
ch0 to ch7                  analog        node inputs
pad                         analog        buffered output, high impedance in power-down
ibias                       analog        10 uA reference current, sunk
ch_en_n0 to ch_en_n7        vccd          channel enables, active low
oe_n                        vccd          output switch enable, active low
pd                          vccd          power-down, active high
trim0 to trim4              vccd          trim code, fused value
vdd, vss                    supply        analog supply
vccd                        supply        logic supply of the shifters
==========================  ============  ==================================================

The enables enter active low because every level shifter drives its q output high while
vccd is absent. With VDD up and vccd down, pd is therefore high, every channel and the output
switch are open, and the pad is released. The power-off bench shows this at every corner with
VDD raised before vccd and with vccd removed while the bus is active.

Sequencer
---------

``rtl/babt_seq.sv`` runs at 50 MHz and resets to power-down with the pad released.

===========================  ==========================================================
Event                        Sequence
===========================  ==========================================================
en rises                     channel closes, then pd falls and oe rises in the same cycle
sel changes                  old channel opens, two cycles (40 ns) with none, new channel closes
en falls                     pd rises and oe falls, the channel opens one cycle later
ready                        rises 250 cycles (5 us) after power-up
===========================  ==========================================================

pd and oe always move together. With oe low and the amplifier powered, the loop would be open
and the output would sit at a rail.

The self-checking testbench (``rtl/tb_babt_seq.sv``, Icarus) runs 60,000 cycles against a
reference model and reports 0 failures, and no output is unknown after reset. The same
design drives the transistor circuit through d_cosim in the function benches.

The buffer reaches 1 mV of its final value 0.24 to 0.38 us after en is taken (start-up row,
0.3 V channel, the slowest case), so ``ready`` at 5 us leaves a margin of more than ten. A
channel switch settles within 191 ns at worst, well inside the first read after the dead
time. The ready count runs on from power-up through channel switches, so ``ready`` falls only
for the dead time of a switch and rises again as the new channel closes. The tester therefore
waits out the settling time itself after each switch.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd by ``flow/run.sh``
(``make flow``), which is also the ``flow`` bench. The routed block is timed again one
corner at a time with a 5 % derate and the routed parasitics.

===================================  ==============================  ======================
Figure                               Value                           Corner
===================================  ==============================  ======================
Worst setup slack                    12.31 ns                        ss, -40 C, 1.60 V
Worst hold slack                     0.113 ns                        ff, 100 C, 1.95 V
Routing and antenna violations       0
Die                                  74.86 x 74.86 um
Cells after routing                  154 logic cells, 33 flip-flops
===================================  ==============================  ======================

Inputs and outputs each have a fifth of the period (4 ns) outside the block, counted from
the mean clock arrival at the registers.

Power-down and power-off
------------------------

In power-down (pd high) both stages and the bias are cut off by their pfet_01v8 headers, every
channel and the output switch are open, and VDD draws 0.023 uA at ff_hot and 125 C. The
pad is then released: the function bench forces 0.3 V and 0.75 V on it through 10 kohm after
reset and after each power-down, and it must follow within 10 mV (1 uA of leakage).

While vccd is absent every level shifter drives its q output high, so pd is high in the VDD
domain and every enable, taken active low from q_b, is off. The power-off bench raises VDD
before vccd, then removes vccd while the bus is active, and checks pd, every enable, oe, the
pad's release, the VDD current and one active read (ten checks, all passed at every corner).

Trim procedure
--------------

The tester holds one channel at 0.6 V, with the bus active, and reads the pad at the trim
codes that ``babt.trim`` asks for. The procedure reads codes 0 and 31, bisects towards the
code whose reading is nearest 0.6 V, and reads that code's two neighbours. It reads at most
eight codes for 32, within a bound of ten. It returns the code to fuse, and it accepts either
trim polarity.

The procedure refuses the readings, with an error and no code, when a reading is missing,
not a number or outside 0 to 1.98 V, when the response is not monotonic, or when 0.6 V lies
outside the range that codes 0 and 31 span. A tester log is a CSV file of ``code,volts``
lines in any order::

    python3 -m babt.trim tester_log.csv

One DAC step is 0.61 to 0.63 mV at the pad at tt (0.59 to 0.67 mV over the corners). For
seed 1 at tt, codes 0 and 31 read -13.53 and +5.75 mV from 0.6 V, and code 22 is chosen with
0.19 mV left. Over the 20 seeds at every corner the chosen codes lie between 11 and 22, so
every seed is reached with at least nine steps to spare at each end. The code is chosen at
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
Worst offset difference            0.015 mV    0.012 mV    0.023 mV    0.016 mV
Step, model                        0.622 mV    0.521 mV    0.721 mV    0.678 mV
Step, transistors                  0.622 mV    0.522 mV    0.721 mV    0.678 mV
Offset at code 16, block           +0.18 mV    -0.12 mV    +0.49 mV    +0.39 mV
Gain error, model                  0.148 %     0.138 %     0.186 %     0.215 %
Gain error, transistors            0.147 %     0.138 %     0.180 %     0.197 %
Noise, model                       63.1 uV     51.3 uV     78.3 uV     76.3 uV
Noise, transistors                 65.1 uV     53.0 uV     81.0 uV     79.9 uV
=================================  ==========  ==========  ==========  ==========

The transistor figures come from the extracted core in the whole path, without mismatch. The
model's block runs leave out the mux and the output switch, and its noise reads 1.7 to 3.6 uV
below the whole path's. With bit 4 handed to the core inverted (the planted fault
``msb_polarity``) every code reads as the code 16 away, and the model, which holds the
design's direction, misses by 8.3 to 11.6 mV.

.. image:: plots/offset_code.png

Trimmed offset of many dies
---------------------------

Records too long for CI go through the model. ``make yield`` (3 min 55 s on 8 cores) runs the
model bench at the four corners and 20 mismatch samples of the trim bench at tt, then draws
1,000 dies with seed 1: an input-referred mismatch of 1.91 mV RMS and a DAC unit spread of
4.8 %, both taken from those samples. Each die is trimmed by the tester's procedure on the tt
model and its code is held over the corners. ``doc/yield.rst`` holds the table.

==========  ==========  ===================  ==========  ===========
Corner      Mean        99th percentile      Worst       Over 3 mV
==========  ==========  ===================  ==========  ===========
tt          0.153 mV    0.361 mV             0.459 mV    0
ss_cold     0.359 mV    1.125 mV             1.351 mV    0
ff_hot      0.380 mV    1.114 mV             1.636 mV    0
fs_hot      0.266 mV    0.744 mV             1.066 mV    0
==========  ==========  ===================  ==========  ===========

The procedure refused none of the 1,000 dies, so the trim range reaches every die drawn. The
model keeps a die's mismatch in volts equal at every corner, and no transistor run has tested
that assumption. The 20 transistor samples of the offset row give 0.74 mV at worst.

Area
----

The drawn core (buffer and trim DAC) is 32,904 um2, 178 by 185 um, from
``signoff run signoff/babt_core.toml`` (``babt_core.area_um2``). Its three MIM capacitors
(two bypass capacitors of 64 by 64 um and the Miller capacitor of 50 by 50 um) take a third
of it. The bias, mux, output switch and fifteen level shifters are not drawn. Their
schematics hold about 780 um2 of gates and resistors, and at the core's ratio of drawn area
to device area (2.3) they would add about 1,800 um2. This is an estimate and not a drawn
figure, and a low one, because small devices need more room each for taps and wiring. The
routed sequencer is 5,604 um2 (74.86 by 74.86 um) from ``make flow``. The bus then takes
about 40,300 um2 in all, of which 38,500 um2 is drawn or routed.

.. image:: plots/babt_core_layout.png
