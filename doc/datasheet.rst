BABT analog test bus
====================

BABT copies one of eight internal nodes of a SKY130 die to an analog pad for the production
tester. A transmission-gate multiplexer of nfet_01v8_lvt and pfet_01v8_lvt devices picks the
node, and a unity-gain buffer drives the pad through a series output switch. The feedback is
sensed on the pad side of the switch, so the switch sits inside the loop and its resistance
adds no error. The residual offset is removed by a five-bit current DAC in the buffer's
mirror, trimmed once on the tester.

Every figure in this datasheet comes from the schematic netlists in the sign-off run
``signoff run signoff/babt.toml`` unless another run is named. No layout is drawn yet, so no
figure is extracted.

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

The worst corner is the worst of tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V,
125 C).

=================================  ===========  ==========  ==========  =======================
Parameter                          Limit        tt          Worst       Where
=================================  ===========  ==========  ==========  =======================
Offset after trim, 20 seeds        <= 3 mV      0.247 mV    1.188 mV    ff_hot, seed 10
Settling to 1 mV, 0.45 V step      <= 500 ns    121.7 ns    135.8 ns    ss_cold
Gain error, 0.3 to 0.75 V          <= 1.0 %     0.470 %     15.3 %      ff_hot (missed)
-3 dB bandwidth, 12 pF             >= 10 MHz    17.6 MHz    15.1 MHz    ff_hot, 0.3 V
Phase margin, 2 to 15 pF           >= 55 deg    66.7 deg    61.3 deg    ff_hot, 15 pF, 0.75 V
PSRR at 10 kHz                     >= 50 dB     76.7 dB     49.3 dB     ff_hot, 0.3 V (missed)
Start-up from power-down           <= 5 us      0.278 us    0.292 us    ss_cold
Noise, 100 Hz to 10 MHz            <= 200 uV    68.0 uV     83.4 uV     ff_hot
VDD current, active                <= 0.8 mA    0.553 mA                tt only
VDD current, power-down            <= 2 uA                  0.019 uA    ff_hot only
=================================  ===========  ==========  ==========  =======================

At ff_hot the buffer loses headroom at the bottom of the input range. The low-threshold pair
needs only 0.12 V of gate drive there, while the second stage holds the mirror's output near
0.42 V, so at 0.3 V input the input-side cascode is left with 16 mV (``make headroom``). The
untrimmed pad error rises to 42.7 mV at 0.3 V, and the function bench reads the channels at
0.30, 0.36 and 0.42 V more than 10 mV off, while its reads from 0.48 V up pass. This is an
open item of the design.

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

One DAC step is about 0.5 mV at the pad at tt. For seed 1 at tt, codes 0 and 31 read
-9.2 and +6.1 mV from 0.6 V, and code 19 is chosen with 0.24 mV left. The code is chosen at
25 C and 1.8 V and held over the corners, so drift of the correction with temperature and
supply is part of the offset row.

Area
----

The core is not drawn yet, so its area is not known. From the schematic netlists, the core's
device gates cover about 2,900 um2 and its Miller capacitor 1,940 um2. The drawn area will be
larger by wells, guard rings and wiring.
