Design review
=============

The plan was reviewed twice before any circuit was built. The first review worked the
headroom, loop, trim and sequencing cases by hand from the kit's model cards. The second
read the plan against the specification and raised three more cases (S1 to S3). The table
keeps every case that held, what the design does about it, and the run that covers it.
Figures in the last column come from schematic runs at tt unless a corner is named, and
``doc/headroom.rst`` holds the operating points.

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
       0.1 uA/um there. Still open, with V(ia) 0.354 V and 42.7 mV of offset at that point.
     - ``make headroom`` at ff_hot, 0.3 V; dcsweep, ac, loop and psrr at ff_hot (pending rows)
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
     - Not built yet. The core's layout and a configuration of kind analog with these
       three rows on the extracted core are pending.
     - pending rows in ``signoff/pending``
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
