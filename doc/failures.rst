Design failures
===============

Each note gives what failed, why, and what was changed. Runs are schematic runs at the
corner named, unless a note names the extracted core.

Bias locked up at power-up
--------------------------
The first bias cascoded the 10 uA reference diode with a gate (vbpc) taken from a branch
that was itself fed from vbn. At power-up vbpc sat near VDD, the reference cascode stayed
off, and every branch waited for another. The operating point at tt gave vbp at 1.71 V and
no current anywhere. The chain from ibias to vbn and vbpc now has no cascodes, so each
branch is fed by the one before it and the bias cannot hold at zero current.

Trim DAC not monotonic
----------------------
The first DAC drew each bit as a wider device at L 4 (W 1, 2, 4, 8 um). Offset against code
at tt fell by 2.4 mV from code 15 to code 16, because the wider devices fall in other model
bins and the weights did not scale with width. A version with multi-finger devices at L 6
stopped ngspice with a negative Pclm in one bin. Every bit is now made of repeated instances
of one W 1, L 6 unit, typed out by ``analog/babt_trimdac.py``. The step at tt is 0.52 mV
and the response is monotonic from code 0 to code 31.

Header and switch leakage at ff_hot
-----------------------------------
pfet_01v8 at L 0.15 um leaks about 0.18 uA per um at ff, 125 C, with its gate at VDD. The
first headers (100 to 200 um at L 0.15) would have drawn tens of microamperes in power-down,
and the DAC's off switches leaked as much as a unit current. Every pfet_01v8 that must be off
is now at L 0.35 um or longer, where the leakage is about 0.4 pA per um.

Power-down current of 10.6 uA
-----------------------------
In power-down a pfet pulled vbp to VDD. vbp is tied to ibias through the filter resistor,
so the pull-up fed the reference sink, and the supply bench read 10.6 uA at tt and ff_hot.
Every device that vbp drives sits behind a header, so the pull-up was removed and vbp now
falls with ibias. The supply bench reads 0.019 uA at ff_hot.

Kit ESD pad shorts the pad in ngspice
-------------------------------------
The kit's netlist of ``sky130_ef_io__analog_esd_pad`` gives its ten diodes area=5e13 and
pj=1.02e8. These are square picometres and picometres. Under the kit's scale of 1 um ngspice
reads them as metres, and the pad leaked 13 mA at 0.6 V, which held the pad near 0 V in
every bench. The benches use ``benches/esd_pad.spice``, the same cell with the diodes given
50 um2 and 102 um, which adds 0.37 pF to the pad.

Input headroom at ff_hot, 0.3 V
-------------------------------
In the first circuit the pfet_01v8_lvt pair needed only 0.12 V of VSG at ff_hot, while the
nfet_01v8_lvt second stage held its gate (ib) near 0.42 V. The pair and the input-side
cascode shared CS minus V(ib), which is Vin + 0.12 - 0.42 V, so at 0.3 V input they had
nothing left. The headroom table showed 16 mV across that cascode and 42.7 mV of offset,
the gain error at ff_hot was 15.3 %, and the function bench failed its reads at 0.30, 0.36
and 0.42 V there. At fs_hot (fast pfet, slow nfet, hot, res high) the same netlists gave
35.7 % of gain error, 41.0 dB of PSRR, function 6 of 10 and 3.2 to 4.4 mV of offset after
trim. Sizing a plain mirror cannot open the window:

- The pair's VSG would have to rise to about 0.35 V at ff_hot, but its spread from ss_cold
  to ff_hot is 0.46 to 0.53 V at every density that leaves the pair in saturation, and
  ss_cold at 0.75 V input allows no more than 0.67 V.
- Bringing V(ib) down to 0.22 V would need the nfet_01v8_lvt at about 0.004 uA/um, which is
  a 100 mm wide second stage.

The mirror's gates and the second stage's gate now sit a level shift above their drains,
so the mirror drains sit well below the mirror's VGS. The four notes that follow are the
attempts that led to the present circuit. The sign-off run of the extracted core then gave
gain error 0.14 to 0.20 %, PSRR 64.4 dB or more and function 10 of 10 at every corner,
fs_hot included.

Level shift, first sizing: bottom met, top and margin missed
------------------------------------------------------------
Pair W 80 (0.44 uA/um), cascodes W 420, shifts of 4 uA through 34 kohm with 1.8 pF, second
stage W 1160 at 250 uA. The headroom table at fs_hot, 0.3 V gave 59 mV across each cascode,
because the shift (0.17 V) was smaller than the window needs. Raising Ils by 1.5 times met
the bottom (0.11 V), but at ss_cold, 0.75 V the tail and header kept only 0.162 V (limit
0.2 V), and the tail's current fell 2 % from 0.6 to 0.75 V. With the pair widened to W 120
the top reached 0.186 V and the bottom fell back to 0.098 V. The pair's VSG falls by about
0.55 V from ss_cold at 0.75 V to fs_hot at 0.3 V, and every millivolt given to one end is
taken from the other.

Level shift, second sizing: phase margin 50 degrees at ff_hot
-------------------------------------------------------------
Pair W 140, second stage W 960, bypass capacitors of 1.8 pF. The loop bench at ff_hot,
0.75 V, 15 pF read 50.1 degrees (limit 55). The bypass capacitor and the second stage's gate
(about 3 pF) form a divider at high frequency, so g5 carried only about 0.4 of the signal at
ib and the second pole fell to about 15 MHz. Both bypass capacitors are now 64 by 64 um
(about 8 pF). The same bench then read 60.1 degrees, and the settling time fell from 247 ns to
147 ns at fs_hot, because the doublet's tail is smaller.

Level shift, third sizing: the window's ends traded against each other
----------------------------------------------------------------------
Pair W 160 (0.19 uA/um) brought the top at ss_cold to 0.204 V, but with cascodes of W 480
the pair's VDS rose to 0.175 V at fs_hot and the cascodes kept 0.087 V. The pair's VDS is IR
plus the replica diode's VSG less the cascode's, so the cascodes were made a little denser
than the replica (W 360) and IR was trimmed to 13.7 kohm. The final table has every limit
met, with at most a few millivolts to spare at fs_hot (cascodes 0.100 V at 0.3 V, mirror
drains 0.141 V at 0.75 V) and at ss_cold (pair VDS 0.120 V at 0.3 V, tail and header
0.203 V at 0.75 V). These margins are thin. Mismatch moves them by a few millivolts, so the
20-seed offset run and the gain error at fs_hot are the figures to watch.

Resistor level shift at the process crossings
---------------------------------------------
The third sizing met every row at the four sign-off corners, but its shift was Ils through a
res_high_po, so Vls followed the resistor corner while the mirror's VGS follows the nfet
corner. At fast nfet, 125 C, res high (sf, 1.62 V) the mirror drains fell to 0.04 to 0.06 V.
There the 20-seed trim run gave up to 28.7 mV of offset after trim (27 of 60 samples over
3 mV at the three crossings run) and 2.5 % of gain error. At fs, 125 C, res low the cascodes
kept 0.083 V at 0.3 V. No choice of Ils and Rls serves both, because slow-nfet corners need
about 0.29 V of shift and fast-nfet corners at most 0.25 V, whatever the resistor does.
Each shift is now a diode-connected nfet_01v8_lvt of the mirror's type and length at about
25 times lower density. The mirror drains then sit at the difference of two VGS of the same
device, about n kT/q ln 25 plus body effect, so 0.135 to 0.141 V at every 125 C corner and
crossing, 0.11 V at tt and 0.09 V at -40 C. The loop lost some phase with the faster shift
(55.4 degrees at ff_hot, 0.75 V, 15 pF, and 53.8 degrees at fs, 125 C, res low in an
independent model), so the nulling resistor was lengthened from 1 to 3 um (about 1.3 kohm).

Power-off bench read at trim code 0
-----------------------------------
With the wider trim range the power-off bench, which held trim code 0, read its active
channel 11.2 mV low at ff_hot and fs_hot, and failed that one check (9 of 10). Code 0 is the
end of the range, about 16 steps from the trimmed state, so the read measured the DAC and not
the power-off behaviour. The bench now holds code 16, as every other bench does, and reads
10 of 10 at every corner.

Output switch over 60 ohm at ss_cold
------------------------------------
The headroom table read 62 ohm for the 80 um switch at ss_cold, 0.75 V. Both devices were
widened to 100 um, and ``make headroom`` now reads 49.6 ohm there.

Phase margin short at ff_hot
----------------------------
With a 3.2 pF Miller capacitor the loop at ff_hot, 0.75 V, 15 pF read 54.6 degrees. The
capacitor is now 3.9 pF (44 by 44 um), which gives 61.3 degrees there and leaves 15 MHz of
bandwidth at ff_hot, 0.3 V.

Model gain error high at fs_hot
-------------------------------
The first model took the closed-loop gain at three input levels (0.3, 0.6 and 0.75 V) and
gave each the same weight. At fs_hot on the extracted core it read 0.325 % against the
ramp's 0.197 %, because the gain falls off only in the last 30 mV above 0.3 V (0.54 % there,
0.12 % at 0.6 V), and a third of the weight sat on that end. The model now takes seven levels
75 mV apart and forms the RMS over the range by the trapezoidal rule, as the ramp's 1 mV steps
do. It then reads 0.215 % at fs_hot (``signoff sim signoff/babt.toml model --corner fs_hot``).

Model bench on one ngspice circuit list
---------------------------------------
The first model bench loaded the free block and the forced block as two circuits in one
ngspice session and switched between them with setcirc. A reset loads its circuit again at
the head of the list, so the numbers moved, and alterparam then failed with "No internal
deck available", because ngspice keeps the deck that alterparam needs for one circuit only.
Each block now runs in a session of its own.

Replica fault not caught
------------------------
With the replica resistor at a tenth of its length the pair keeps only 18 to 47 mV of VDS on
the extracted core, yet the gain error stayed at 0.64 to 0.97 % (row 1 %), PSRR at 54.5 dB or
more and function at 10 of 10, so no row saw the lost bootstrap and the fault was listed as a
miss. The bootstrap bench now reads the pair's VDS at both ends of the input range at every
corner. Its project row asks for 3 kT/q (3.94 kT/q at ff_hot is the design's lowest), and the
fault reads 0.91 to 1.38 kT/q.

Buffer input left alone through a bank change
---------------------------------------------
The first bank switch was a pair of plain nfet_01v8_lvt switches. Through the 40 ns dead time of
a bank change the buffer's input is held only by the pair's gate, whose capacitance the loop
bootstraps from the common source. The channel charge that the opening switch left on inp
therefore came back through the loop, and the buffer ran below its input range. With a bank
change at 0.3 V (channel 1 to channel 9) in the settling bench, inp fell to 0.184 V at ff_hot
and 0.006 V at ss_cold before the new channel closed (``signoff sim signoff/babt.toml settle``
on a copy of the project with inp probed, extracted core). A dummy of half the switch's width
on each bank's complement now takes that charge back, and inp falls by 28 mV at ff_hot and
14 mV at ss_cold through the dead time. The settling bench keeps that bank change as its first
step at every corner, where it settles in 80 to 100 ns (sign-off run at commit 4fd3962).

At ss_cold inp still dips to 0.18 V, and the pad to 0.22 V, when bank B first closes, because
bank B's bus has never been connected and sits at -0.26 V. The bench starts from an operating point with the
sequencer's outputs undefined (half vccd), so the amplifier is part-way on. Powering it down in
the first 50 ns drags the floating input to -0.5 V through the pair's gate, and the idle bus
follows through its bank switch. The charge that a node gives at the first connection of such
a bus is in the charge bench (enable_first and across_new).

Bias bypass of two cycles
-------------------------
The bias filter resistor was first bypassed for two cycles (40 ns) after pd fell, so that vbp
would settle in tens of nanoseconds. It did not. With and without the bypass, vbp reached 5 mV of
its final value in 475 and 538 ns at tt, and in 530 and 592 ns at ff_hot, and the peak VDD
current did not move (1.72 and 1.70 mA at tt). The peak comes a few nanoseconds after pd falls,
while vbp is still near 0 V, and after the bypass the approach is set by the 10 uA reference
diode's own gm into 13 pF of gates (about 65 ns a time constant), not by the 12 kohm resistor.
The bypass now lasts ten cycles (200 ns), which brings vbp within 5 mV in 227 ns at tt and
351 ns at ff_hot and halves the charge drawn above the active current in the first microsecond
(``signoff sim signoff/babt.toml supply``, extracted core). Tens of nanoseconds would need a
larger current into vbp than the reference gives, and no row depends on it.

Channel switch over 2 kohm at fs and -40 C
------------------------------------------
The nfet-only channel switch was first W 4. The review of that change found 1.78 kohm at 0.75 V
at fs, -40 C, 1.62 V, a pairing of the ranges that the sign-off corners leave out, and 2.12 kohm
on one of 20 mismatch samples, above the 2 kohm target. The switch is now W 5, which gives
1.26 kohm there in a single-device operating point. The crossing fs_cold joins the crossings table.

Kick into the node at power-up
------------------------------
The first power-up order closed the channel one cycle before pd fell, with vbp at 0 V in
power-down. The tail therefore started fully on, the pair's common source jumped, and the pair's
gate pushed charge into the node and took it back. The charge bench then took only the net
charge over a microsecond, which hid it. With the peak of the running charge read instead, the
enable after a disable reached -911 fC at ff_hot, -746 fC at tt and -488 fC at ss_cold, against
nets of -140 to -149 fC, and the first enable -717 fC at ff_hot against a net of +27 fC. The
node's pin behind its 10 kohm rose from 0.3 V to 0.91 V at ff_hot (``signoff sim
signoff/babt.toml charge`` at commit 86854f1, every corner, extracted core).

We mended it in three steps, each run on the charge bench at ff_hot and ss_cold. The figures of
the first two steps come from runs on netlists that were never committed, some with the bench
shortened to the disable and the enable that follows.

- vbp was parked at VDD in power-down, behind a cut from the reference side, so that every pfet
  on vbp starts off. The first enable at ff_hot fell to -231 fC, but the enable after a disable
  still reached -484 fC (ff_hot) and -502 fC (ss_cold). The tail now came on before the nfet
  side. vbn is made by a 10 uA pfet from vbp into about 5 pF of gates, so the replica sink was
  still off, the cascodes' gate floated, and cs, dinp and dfb rose to VDD as the tail turned on,
  450 to 650 ns after pd fell at ss_cold.
- A small pfet now feeds vbn during boost, and boost lasts 50 cycles (1 us) so that it spans
  the fall of vbp. The replica sink and the cascodes are then on before the tail conducts, and
  the enable after a disable peaked at -184 fC (ff_hot) and -167 fC (ss_cold), within a few
  femtocoulombs of its net.
- The review of that change (P1 to P5 in the design review) found that the bypass beside the
  cut fed the sink from the park, and that a reference line of 10 pF, emptied by the sink in
  power-down, pulled vbp down at once when the cut closed (-990 fC at ff_hot in our own run of
  the shortened bench). The bypass now sits behind the cut, the cut's gates follow pd through
  about 30 ns of RC so that the reference diode refills the line first, and the park is W 4 for
  an enable soon after a disable. The bench's reference carries 10 pF of line.

In the closing run at commit 43fe79e the enable after a disable peaks at -190, -175, -208 and
-196 fC at tt, ss_cold, ff_hot and fs_hot, and no event's peak exceeds 269 fC (a change across
banks at fs_hot).

Bias currents 20 % above the reference
--------------------------------------
The bias block's own bench (a replica pfet W 40, L 1 on vbp and a replica nfet on vbn, both at
0.9 V) read the pfet current 21 % above the reference at tt, 31 % at ss_cold and 17 % at
ff_hot. The reference diode sat behind the bias header (W 20, L 0.35), which dropped about
10 mV at the bias block's 30 uA, while the core's tail sits behind its own header, which drops
about 2 mV. Every pfet mirrored from vbp therefore ran with that much more gate drive. The
header is now W 120 (nf 12), and the same bench reads 5.4, 4.1 and 6.9 % on the schematic
(``signoff sim signoff/babt_bias.toml bias --schematic`` at each corner, scratch copies with
the header at W 20, 60 and 120). The tail current fell with it, and the active VDD current at tt
went from 0.396 to 0.343 mA (tt run of every bench on the extracted blocks).

Level shifter slow into the header gates
----------------------------------------
The q output of the pd shifter drives about 740 um of pfet header gate at L 0.35 in the core,
the DAC and the bias. With the q pfet at W 2 the shifter's bench, at vccd 1.62 V and VDD
1.98 V, read 11.8 to 13.8 ns on the schematic against the settling budget's 10 ns for the
shifters. The q pfet is now W 4 in two fingers, at L 0.35 so that its leakage in power-down
stays at about 0.5 nA a shifter, and the extracted shifter reads 7.0 to 8.3 ns.

Short gates too close in a row
------------------------------
The first channel switch rows drew their 0.15 um fingers at the usual 0.29 um of diffusion
between gates. The gate contacts' poly and li pads of two neighbours were then closer than
poly.2 and li.3 allow. Rows of fingers under 0.27 um long now keep 0.35 um between gates
(``mos`` in ``layout/draw.py`` chooses the wider gap for them), and the shifter draws its 0.15 um nfets one finger a row.

Drawn shifter stalled the trim bench's Newton steps
---------------------------------------------------
With the first drawn shifter every operating point of the trim bench needed dynamic gmin
stepping, and a nominal trim at tt took 41 to 45 s of CPU against 8 s with the schematic
shifter. The trim code flips the trim bits' latches between points, and Newton's start depends
on the order of each device's drain and source. Magic lists a finger's right-hand diffusion
first, and the drawing put the source on the right for most devices. Every shifter device now
has a diffusion of its own with its source on the left, so the extraction lists its terminals
as the schematic does, and the trim at tt needs gmin stepping once, from scratch, in 8.1 s of
CPU (``signoff sim signoff/babt.toml trim --corner tt --samples 0``).
