Design review
=============

The plan was reviewed twice before any circuit was built. The first review worked the
headroom, loop, trim and sequencing cases by hand from the kit's model cards. The second
read the plan against the specification and raised three more cases (S1 to S3). The table
keeps every case that held, what the design does about it, and the run that covers it.
Figures in the last column of this first table come from schematic runs of the first circuit
at tt unless a corner is named. R1 and S1 were closed later by the level-shifted buffer and
the drawn core, whose review follows the table.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Vin 0.3 V at ff_hot: the pfet_01v8_lvt pair's VSG falls to about 0.12 V while the
       nfet_01v8_lvt mirror stays high, so the input-side cascode is crushed.
     - blocks gain_error, bandwidth, phase_margin and psrr at 0.3 V, ff_hot
     - Mirror and second stage moved to low density, IR set to 0.15 V. The planned
       V(ia) of 0.22 V at ff_hot cannot be reached: nfet_01v8_lvt needs 0.33 V at
       0.1 uA/um there. This left V(ia) at 0.354 V and 42.7 mV of offset at that point,
       and was closed by the level-shifted mirror (L0 to L3, D1 below).
     - ``make headroom`` at ff_hot, 0.3 V; dcsweep, ac, loop and psrr at ff_hot
   * - R2
     - Replica sink below 150 mV at 0.3 V input, ss_cold, res high
     - blocks the 150 mV sizing rule
     - Cascodes and replica diode in wells of their own, at a quarter of the pair's density
     - ``make headroom``: sink at 0.263 V (tt), 0.264 V (ss_cold), 0.286 V (ff_hot) at 0.3 V
   * - R3
     - Output switch of standard-threshold devices barely conducts at 0.75 V, ss_cold
     - blocks phase_margin at ss_cold
     - Switch of nfet_01v8_lvt and pfet_01v8_lvt, widened to 100 um each after the
       headroom table read 62 ohm at ss_cold, 0.75 V
     - ``make headroom`` switch R_on, 49.6 ohm at ss_cold, 0.75 V; loop at ss_cold, 0.75 V,
       15 pF (67.9 degrees)
   * - R4
     - Second pole too near unity gain at ff_hot with 15 pF
     - costs margin
     - Second stage at 400 uA in weak inversion (gm5 about 9.5 mS at tt), nulling resistor
     - loop at every corner, loads 2 to 15 pF
   * - R5
     - Tail headroom at 0.75 V input, ss_cold
     - costs margin
     - First stage on a header of its own, tail at 0.25 uA/um
     - ``make headroom``: tail plus header 0.228 V, header 5 mV at ss_cold, 0.75 V
   * - R6
     - Trim drift over temperature against the 20-seed spread
     - costs margin on offset at ff_hot
     - Pair of 80 um2 a side near moderate inversion; DAC tracking of gm1 held back until
       the 20-seed run at ff_hot is seen
     - trim at every corner, 20 seeds
   * - R7
     - Shifters hold no state while vccd is absent, so channels and oe could close
     - breaks the released pad at power-up
     - Each shifter pulls its latch node high through a weak pfet gated by vccd, and q and
       q_b both come from that node. Enables enter active low and are taken from q_b.
     - poweroff bench at every corner (VDD up before vccd): pd high, enables and oe low,
       pad released, 10 of 10 checks
   * - R8
     - Relaunching ngspice for every trim code costs about 32 CPU minutes
     - minor
     - Each trim sample runs its search in one libngspice session
     - trim bench, time of one sample
   * - S1
     - Offset, bandwidth and phase margin are specified on the extracted core, while the
       configuration of kind models judges schematics
     - blocks a release
     - The core is drawn by ``layout/babt_core.py``. A configuration of kind analog,
       ``signoff/babt_core.toml``, holds the three rows on the extracted core in the whole
       signal path, and ``signoff/babt.toml`` simulates that extraction in every row.
     - core sign-off: DRC, LVS and the three rows at every corner
   * - S2
     - vccd falls while the bus is active: the weak pull-up raises pd but nothing discharges
       pd_b, so gated enables stay on
     - breaks the released pad
     - The pull-up is on the pd shifter's latch node and pd_b is derived from that node by
       an inverter on VDD, so pd_b falls with it. Enables come from q_b of their own
       shifters, which fall the same way.
     - poweroff bench at every corner (vccd removed while active): 10 of 10 checks
   * - S3
     - A pad-release check with no outside drive passes a closed or leaking output switch
     - breaks the released pad
     - The function bench forces 0.3 V and then 0.75 V on the pad through 10 kohm after
       reset and after power-down. A pad more than 10 mV off (1 uA of leakage) fails.
     - function at every corner, releases 1 to 4

Review of the level-shifted buffer
----------------------------------

The first circuit missed its rows at the bottom of the input range at ff_hot and fs_hot
(R1). The plan's buffer was changed to a mirror and second stage whose gates sit a level
shift above their drains, and that change was reviewed by hand before sizing (L0 to L3).
Our own sizing was then reviewed twice, each time by a reviewer given only the
specification and the changed buffer section, who worked the worst corners with small
ngspice decks of their own. The first review (D1 to D5) was of a shift made by a current
through a res_high_po. Its D1 led to the present shift, a weakly inverted nfet_01v8_lvt
diode, which the second review (E1 to E3) examined.

Figures in the last column name their run. "Sign-off" is ``signoff run signoff/babt.toml``,
which simulates the extracted core with the other blocks as schematics, and "core sign-off"
is ``signoff run signoff/babt_core.toml``. ``make headroom`` and ``make crossings`` write
``doc/headroom.rst`` and ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L0
     - Fast pfet with slow nfet, hot, is the bottom of the input window, and no corner
       covered it. The first circuit there gave 3.2 to 4.4 mV of offset after trim, 35.7 %
       of gain error, 41.0 dB of PSRR and function 6 of 10.
     - blocks offset, gain_error, psrr and function
     - Corner fs_hot (fs, 1.62 V, 125 C, res and cap high) in both locked limits files;
       every row runs there
     - sign-off at fs_hot: offset after trim 0.659 mV, gain error 0.197 %, PSRR 69.4 dB and function 10 of 10 there (extracted core)
   * - L1
     - A shift of 0.15 V does not open the window at ff_hot, res low, and V(ib) above V(ia)
       crushes the input-side cascode
     - blocks the cascodes' headroom at 0.3 V
     - Shift of 0.24 to 0.46 V that follows the mirror's own VGS, V(ib) within 6 mV of V(ia),
       cascodes at least 0.1 V
     - ``make headroom``: cascodes 0.103 V at fs_hot, 0.3 V; mirror drains 0.139 V or more at 125 C; V(ib) within 6 mV of V(ia) (schematic)
   * - L2
     - The shift's RC makes start-up slow and leaves a settling tail
     - blocks start-up sized for the first circuit, costs settling margin
     - The shift device's 1/gm (about 13 kohm at 125 C) charges 8 pF bypass capacitors in
       well under a microsecond. The start-up bench reads a 0.3 V channel, and ready stays at
       5 us.
     - sign-off: start-up 0.24 to 0.38 us on a 0.3 V channel, settling 137 to 191 ns (extracted core)
   * - L3
     - The untrimmed spread and the trim range were not recounted
     - costs margin, can leave seeds outside the range
     - DAC unit at L 3 (about 0.17 uA), shift sources of 80 um2, pair of 80 um2 a side
     - sign-off trim, 20 seeds a corner: untrimmed sigma 1.83 to 1.92 mV, codes 11 to 22 of 0 to 31, step 0.59 to 0.67 mV (extracted core)
   * - D1
     - A resistor shift follows the resistor corner while the mirror's VGS follows the nfet
       corner. At fast nfet, 125 C, res high the mirror drains fall to 0.04 to 0.09 V, and
       offset after trim reaches 7 to 8 mV in the reviewer's model.
     - blocks offset, gain_error and bandwidth at that crossing
     - The shift is now a diode-connected nfet_01v8_lvt of the mirror's type and length at
       about 25 times lower density, so V(ia) is about n kT/q ln 25 plus body effect at every
       process and resistor corner. The reviewer's other fix, a resistor-referenced Ils,
       would scale V(ia) with the mirror's VGS, which leaves no window between slow-nfet and
       fast-nfet corners.
     - Our run of the resistor shift at sf, 125 C, res high: 28.7 mV of offset after trim and
       2.5 % of gain error. With the nfet shift, ``make headroom`` at every corner and the
       crossings table: mirror drains 0.139 to 0.146 V at ff_hot and fs_hot, and no mirror-drain miss at any crossing; gain error 0.158 to 0.208 % there (extracted core)
   * - D2
     - Phase margin 49 degrees at ff_hot, 15 pF, 0.75 V with 1.8 pF bypass capacitors,
       because the bypass and the second stage's gate form a divider
     - blocks phase_margin
     - Bypass capacitors of 64 by 64 um (about 8 pF) and a 3 um nulling resistor
     - sign-off loop at every corner, 2 to 15 pF: worst 60.9 degrees, at ff_hot, 15 pF, 0.75 V (extracted core)
   * - D3
     - The cascode and mirror-drain margins at fs_hot are a few millivolts, and a 2.5 sigma
       seed takes them under their targets
     - costs margin
     - No fix. The window's two ends trade against each other (see the design failures).
       The rows that these margins serve are met on all 20 seeds.
     - sign-off trim at fs_hot, 20 seeds, and gain error at fs_hot: worst offset 0.659 mV at fs_hot, gain error 0.197 % there (extracted core)
   * - D4
     - The plan's currents differ from the kit's devices (shift source, DAC unit 0.168 uA,
       step up to 0.87 mV in the reviewer's model)
     - minor
     - Currents restated from our own operating points. The step is printed by the trim
       bench at every corner.
     - sign-off trim, step_mv: 0.59 to 0.67 mV at every corner (extracted core)
   * - D5
     - Tail and header keep 0.155 to 0.159 V at 0.75 V at sf, -40 C, 1.62 V, under the 0.2 V
       target
     - minor, no row fails there
     - Listed as a crossing miss. Lowering the pair's VSG further costs the bottom of the
       window at fs_hot.
     - ``make crossings`` headroom table (sf is not among its crossings; reviewer's run and
       an operating point of the same case from babt.headroom's functions, outside the project's commands, give 0.150 to 0.159 V)
   * - E1
     - Phase margin 53.8 degrees at fs, 125 C, 1.62 V, res and cap low, 0.75 V, 15 pF, and
       55.0 to 55.7 degrees at ff_hot, because g5 carries only about 0.75 of ib's signal near
       unity gain and the 1 um nulling resistor is too small
     - blocks phase_margin at a crossing
     - Nulling resistor lengthened to 3 um (about 1.3 kohm)
     - ``make crossings`` loop at 15 pF: 58.0 degrees at fs, 125 C, res low, 0.75 V, and 60.3 degrees at ff, 125 C, 1.62 V (extracted core); the project row phase_margin_lowvdd holds the second case in sign-off
   * - E2
     - Several of the plan's window targets are missed in the reviewer's own model, and a
       2.5 sigma seed lowers the fs_hot cascode to about 0.082 V
     - minor, no row fails
     - Targets kept, with the mirror drains held to 4 kT/q. Our table meets them at every
       corner without mismatch, with the margins that the design failures note gives.
     - ``make headroom``, and the 20-seed offset at fs_hot
   * - E3
     - The first stage has about 20 dB of gain, because the mirror runs at 0.09 to 0.14 V
       of VDS, so the untrimmed offset follows V(ib) - V(ia)
     - costs margin
     - No change. A denser second stage to centre V(ib) on V(ia) would load g5 and cost the
       phase margin of E1. The loop gain at 10 kHz still gives the PSRR and gain error rows
       their margin, and the systematic part is trimmed.
     - sign-off psrr and gain_error: PSRR 64.4 dB or more, gain error 0.197 % or less (extracted core)

Checked by the reviewers with no fault found: settling (101 to 209 ns, tails under 0.04 mV at
500 ns), start-up out of power-down (0.7 to 1.9 us) with no second state of the shift, noise
(67 to 102 uV), PSRR, power-down and active current, the replica sink, and the mismatch of
the shift devices and sources. Note that this kit's ``fs`` section is slow nfet and fast pfet,
as the corner fs_hot means it.

Review of the first release and of the sixteen-channel plan
-----------------------------------------------------------

The first release was read for faults between its blocks (R9 to R12), and the plan for a
second bank of channels and the fuse read path was worked by hand against the specification
(B1 to B5). Neither review ran a simulation. Figures in the last column come from the
sign-off run of the clean-clone CI at commit 4fd3962 unless another run is named. In it the
core is extracted and the other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R9
     - The node supplies the pair's gate charge (about 0.45 pC) and the bus's charge sharing at
       every enable, disable and channel change
     - costs the node a disturbance, no row fails
     - The built order of power and switches is kept. A charge bench integrates the node's
       source current over each event, and the datasheet gives every figure for the
       integrator. The project row charge holds the largest at 1 pC.
     - charge bench at every corner: 262 fC at worst (ss_cold, a bank A node at the first
       connection of bus A), 131 to 149 fC for changes and enables on a used bus
   * - R10
     - With VDD absent and the nodes live, the channel pfets forward-bias their drain junctions
       into wells at 0 V and join the nodes, and the output switch's pfet ties the pad to the buffer
     - breaks the nodes of a die whose bus supply lags
     - Every channel, bank and output switch is an nfet_01v8_lvt alone, so the datasheet needs
       no supply order. That change was reviewed before it was built (N1 to N4 below).
     - power-off bench, phase with VDD at 0 V, vccd up and the nodes at 0.3 and 0.75 V: worst
       node 0.058 nA at ff_hot, 12 of 12 checks at every corner
   * - R11
     - The core's mirror halves do not share a centroid (1.5 um apart)
     - costs offset margin under a gradient
     - The mirror is now eight fingers a side (W and L kept), drawn ABBA BAAB with a dummy at
       each end, so the two halves share one centroid.
     - offset and bandwidth rows of ``signoff/babt_core.toml`` on the redrawn core in the CI run
       at commit fc8b484: 1.142 mV at worst, bandwidth 12.8 MHz at fs_hot
   * - R12
     - vbp at 0 V in power-down starts every pfet that it drives fully on at power-up
     - costs a supply surge at every enable
     - The sequencer's boost shorts the bias filter resistor for ten cycles (200 ns) after pd
       falls. It halves the surge's charge and vbp's settling time but leaves the peak, which
       comes while vbp is still near 0 V (N4 below).
     - supply bench: peak 1.72 mA at tt and 2.65 mA at ff_hot, vbp within 5 mV in 227 to
       413 ns (``signoff sim`` of the supply bench at every corner, commit 826c707)
   * - B1
     - An idle bank bus held at vss leaves its open switches at VGS of 0 V
     - costs a small error on every node
     - The idle bank bus floats. Its junctions pull it towards vss at 125 C (N3), which keeps
       its switches at VGS of 0 V or below.
     - leakage bench: 0.77 uV at worst (ff_hot), either bank, against the project row's 100 uV
   * - B2
     - Powering up before closing the channel moves the same charge and slows start-up
     - costs start-up margin
     - The built order is kept, and vbp falls with ibias (R12).
     - start-up row: 0.24 to 0.42 us; charge bench
   * - B3
     - A fuse word that comes late, never, torn or with bad parity goes unflagged
     - breaks the offset on a die
     - trim_valid and fuse_error outputs, fuse_valid through two flops, the word read on the
       clock after, once a reset, and trim_load with trim_override
     - sequencer bench with the late, never, torn, bad-parity and override cases: 0 failures;
       the planted fault fuse_valid_unsynchronised gives 3,643
   * - B4
     - The input pole budget was short and the leakage budget counted junctions only
     - costs margin
     - Input pole kept above 30 MHz with 0.2 pF of wire on each bank bus. The leakage bench
       reads both banks with the neighbours at the far end of the range.
     - bandwidth row: 12.5 MHz at worst (fs_hot, 0.3 V), down from 14.6 MHz on eight channels;
       leakage 0.77 uV at worst
   * - B5
     - CI time was undercounted for the larger top cell
     - costs the 30-minute aim
     - Both banks are read in the one function bench. One trim sample on the sixteen-channel
       top was timed first: 24.0 and 30.8 s of CPU for two samples at tt, against 25.2 s on
       eight channels.
     - whole CI on a clean clone, timed in the closing run

Review of the switch change
---------------------------

Every signal switch was made an nfet_01v8_lvt alone (R10), each bank switch got its own
sequencer output, and the bias bypass came from the sequencer. One reviewer, given only the
specification and the changed plan, worked the worst corners and the crossings that the ranges
allow with small ngspice decks of their own, and by hand for the logic and supply order.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - A W 4 channel switch reads 1.78 kohm at 0.75 V at fs, -40 C, 1.62 V, and 2.12 kohm on one
       of 20 mismatch samples, over the 2 kohm target
     - costs margin
     - Channel switch W 5: 1.26 kohm there in a single-device operating point. fs at -40 C joins
       the crossings.
     - ``make crossings`` at fs_cold: every figure met; ``make headroom``: mux R_on 1,116 ohm at
       ss_cold, 0.75 V (schematic)
   * - N2
     - Through the dead time of a bank change inp floats alone on the opening bank switch's
       charge and falls to 0.131 V at ff_hot from a 0.3 V channel
     - costs margin, no bench had a bank change
     - Half-width dummies on each bank's complement. Our settling bench on the plain switch read
       inp at 0.184 V (ff_hot) and 0.006 V (ss_cold); with the dummies inp falls by 28 and 14 mV
       through the dead time (see the design failures).
     - settling bench, first step a bank change at 0.3 V, at every corner: 80 to 100 ns for that
       step, 192 ns for the row
   * - N3
     - The idle bank bus does not float between its own nodes: at ff, 125 C its junctions pull it
       to about 0.17 V, so its switches sit at VGS of -0.17 V, not -0.3 V
     - minor, no row affected
     - The datasheet says so. No circuit change is needed, since the error is microvolts.
     - leakage bench: 0.77 uV at ff_hot
   * - N4
     - The 40 ns bypass does not make vbp settle in tens of nanoseconds, and it leaves the
       peak current, because the 10 uA diode's gm into 13 pF sets the approach
     - minor, no row affected
     - Bypass lengthened to ten cycles (200 ns), which halves vbp's settling time and the surge's
       charge. Tens of nanoseconds would need more current into vbp than the reference gives.
     - supply bench: vbp within 5 mV in 475 ns with 40 ns and 227 ns with 200 ns at tt

Checked by the reviewer with no fault found: the output switch's R_on (42 to 46 ohm at W 120),
the input pole with the bank switch (38 to 51 MHz), the leakage into a 10 kohm node (under
1 nA), VDD absent with vccd and live nodes, vccd absent with VDD up, the pad in power-down with
0.75 V forced (150 nA through the output switch at ff_hot), break-before-make on both levels,
charge injection at a change within a bank (20 mV or less on the bus), and the nfet-only
switches' effect on PSRR, gain error and offset. Not checked by the reviewer: the CI time, and
vccd ramping without reset, which the datasheet now covers by requiring rst_n low while vccd
ramps.

Review of the second release
----------------------------

The second release was run on a clean clone and read as netlists, benches and waveforms. One
reviewer read the circuits and benches and ran small decks of its own on the schematic core at
tt and ff_hot. A second wrote its own self-checking bench of the sequencer from the datasheet
alone. Figures in the last column come from the sign-off run of the closing CI run at commit
43fe79e unless another run is named. In it the core is extracted and the other blocks are
schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R13
     - The charge row took the net charge over a microsecond, which hid the kick at enable. With
       vbp at 0 V when pd fell, the tail started fully on and the pair's common source coupled
       through the gate into the node: the enable after a disable peaked at -911 fC at ff_hot
       against a net of -149 fC, and the pin behind its 10 kohm rose from 0.3 to 0.91 V
     - breaks the node under test
     - The charge bench prints the peak of the running charge, the net and the pin's excursion at
       every event, and the charge row judges the peak at 500 fC. Power-up is soft: vbp is parked
       at VDD behind a cut, vbn is fed during a 1 us boost, and the cut closes after the
       reference line refills (P1 to P4 below, and the design failures)
     - charge bench at every corner, peak and net per event in the datasheet: enable after a
       disable -175 to -208 fC, every other enable 153 fC or less, worst event 269 fC (fs_hot, a
       change across banks)
   * - R14
     - No bank change landed on a bus left at the far end of the range, or on a bus left idle
     - costs an unmeasured settling case
     - The settling bench adds channel 6 at 0.75 V onto bus A left at 0.3 V and idle for 2.2 us,
       and channel 9 at 0.3 V onto bus B left at 0.75 V
     - settling row at every corner: 134 to 181 ns
   * - R15
     - A reset while a channel was closed skipped the dead time, because reset cleared the gap
       counter: channel 9 and bank B closed 3 ns after channel 1 and bank A opened
     - breaks break-before-make on both levels
     - Reset loads GAP_CYCLES into the dead-time counter, so the first channel and bank switch
       after any reset close on the third edge after the release, at least 40 ns after the
       switches opened
     - sequencer bench, reset in every state and during boost with en on the other bank
       (48 cases): 0 failures; the planted fault dead_time_zero gives 8,420 failures
   * - R16
     - A one-clock glitch on fuse_valid was read as a fuse read, and a blank word then kept the
       die at mid-code until the next reset
     - breaks the offset on a die
     - The word is taken only on the fourth edge in a row that sees the synchronised fuse_valid
       high (edge 6 from the first that samples it), and the datasheet says that fuse_valid must
       be a level
     - sequencer bench, glitches of one to three clocks before a good word and words that
       change while fuse_valid is high: 0 failures; the planted fault
       fuse_valid_unsynchronised gives 9,672 failures
   * - R17
     - The specification names a low-threshold transmission-gate multiplexer, and every switch is
       an nfet_01v8_lvt alone, which the datasheet did not say
     - costs the reader a reason
     - The datasheet states the departure and its reason, with both switch types side by side
     - one comparison run in a scratch copy with the first release's transmission gates put
       back (commit e805e3c on the branch tg-compare, against 86854f1), command in the datasheet

The three places where the datasheet and the RTL disagreed are settled in the datasheet. The
channel stays closed with pd high for one cycle at each rise and fall of en, because that is
the chosen order of power and switches. A trim_load after a refused fuse word leaves
fuse_error high as the record of the failed read. The fuse word is taken on edge 6.

Review of the soft power-up
---------------------------

The soft power-up was reviewed before it was built, by a reviewer given only the
specification, the plan and the changed bias netlist. The reviewer worked the worst corners
with about 40 small ngspice decks of its own, with stand-ins for the DAC, the switches and the
sequencer. The change reviewed was the park, the cut between ibias and the filter, the feed
into vbn and the 1 us boost, with the bypass still from ibias to vbp.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 30 31

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - The bypass joined ibias to vbp beside the cut, so with pd and boost both high the die's
       sink drew its 10 uA from VDD through the park: 10.7 uA at ff_hot, bias alone. Boost
       outlasts a disable, and with vccd absent the shifters hold boost high
     - breaks the power-down row in those states
     - The bypass sits behind the cut, across the filter resistor only
     - the reviewer's deck with the fix: 3.2 nA static and 0.089 uA after a disable during
       boost. The sign-off supply bench reads power-down 4 us after boost has ended:
       0.017 uA at ff_hot
   * - P2
     - After a long power-down at ss_cold the feed into vbn (2.3 uA there) came too late in the
       reviewer's rig, and cs still rose to VDD: peak -748 fC against a net of -387 fC
     - costs margin
     - Not reproduced on the sign-off circuit, and we have not found which of the rig's
       stand-ins makes the difference. The charge bench's first enable now follows power-on, so
       the bus and the buffer have been powered down since VDD rose
     - charge bench, first enable after power-on: -74 fC at tt, -153 fC at ss_cold, +59 fC at
       ff_hot, +106 fC at fs_hot
   * - P3
     - The sink empties the ibias line in power-down, and the cut put that line straight onto
       vbp at power-up. With 10 pF on the line vbp fell from 1.98 to 0.91 V within 10 ns at
       ff_hot, and the peak reached -640 fC
     - costs margin, depends on the line's capacitance
     - The cut's gates follow pd through about 30 ns of RC, so the reference diode refills the
       line before vbp meets it. The bench's reference now carries 10 pF of line
     - charge bench with 10 pF on ibias: the enable after a disable peaks at -190, -175, -208
       and -196 fC at tt, ss_cold, ff_hot and fs_hot
   * - P4
     - An enable 3 cycles after a disable found vbp at 0.775 V at ss_cold, because the park took
       208 ns: peak -566 fC
     - costs margin
     - Park widened from W 1 to W 4
     - charge bench, enable 60 ns after a disable with pd high for four cycles:
       +71, +71, -61 and -40 fC at tt, ss_cold, ff_hot and fs_hot
   * - P5
     - A netlist comment still gave ten cycles of boost
     - cosmetic
     - Comment corrected
     - read

Checked by the reviewer with no fault found: the power-down current with boost low (3.8 nA at
ff_hot, bias alone), start-up from a long power-down (1.12 to 1.60 us against 5 us), the first
read at 1.51 us after en (1.6 mV at worst against 10 mV), the end of boost (6 fC at most), a
power-up during boost, VDD absent with vccd up, and the cut switch's resistance, offset and
noise (1.1 to 28 kohm, 1.8 uV on vbp, noise within 0.6 uV). Not checked by the reviewer: the
extracted core, mismatch, the resistor corners and the rest of the bus's power-down current.
