Design failures
===============

Each note gives what failed, why, and what was changed. Runs are schematic runs at the
corner named.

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
At ff_hot the pfet_01v8_lvt pair needs only 0.12 V of VSG at 20 uA, while the
nfet_01v8_lvt second stage needs about 0.42 V on its gate (ib). The pair and the input-side
cascode must share CS minus V(ib), which is Vin + 0.12 - 0.42 V, so at 0.3 V input they have
nothing left, and they need about 0.2 V. The headroom table shows 16 mV across that cascode
and 42.7 mV of offset. The gain error at ff_hot is 15.3 %, and the function bench fails its
reads at 0.30, 0.36 and 0.42 V there. The window cannot be opened by sizing:

- The pair's VSG would have to rise to about 0.35 V at ff_hot, but its spread from ss_cold
  to ff_hot is 0.46 to 0.53 V at every density that leaves the pair in saturation, and
  ss_cold at 0.75 V input allows no more than 0.67 V.
- Bringing V(ib) down to 0.22 V would need the nfet_01v8_lvt at about 0.004 uA/um, which is
  a 100 mm wide second stage.

This is left open. The rows that it moves are listed as unmet in ``signoff/pending``.

Output switch over 60 ohm at ss_cold
------------------------------------
The headroom table read 62 ohm for the 80 um switch at ss_cold, 0.75 V. Both devices were
widened to 100 um, and ``make headroom`` now reads 49.6 ohm there.

Phase margin short at ff_hot
----------------------------
With a 3.2 pF Miller capacitor the loop at ff_hot, 0.75 V, 15 pF read 54.6 degrees. The
capacitor is now 3.9 pF (44 by 44 um), which gives 61.3 degrees there and leaves 15 MHz of
bandwidth at ff_hot, 0.3 V.
