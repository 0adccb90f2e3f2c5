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
=================================  ===========  ==========  ==========  ==========  ==========

Each figure is the worst over the row's inputs and loads at that corner. The stretch noise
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

Area
----

The drawn core (buffer and trim DAC) is 32,904 um2, 178 by 185 um, from
``signoff run signoff/babt_core.toml`` (``babt_core.area_um2``). Its three MIM capacitors
(two bypass capacitors of 64 by 64 um and the Miller capacitor of 50 by 50 um) take a third
of it. The bias, mux, output switch and fifteen level shifters are not drawn. Their
schematics hold about 780 um2 of gates and resistors, and at the core's ratio of drawn area
to device area (2.3) they would add about 1,800 um2. This is an estimate and not a drawn
figure, and a low one, because small devices need more room each for taps and wiring.

.. image:: plots/babt_core_layout.png
